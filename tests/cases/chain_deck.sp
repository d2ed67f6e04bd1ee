synthetic chain timing

.param edge_at=1n half_period=4n
.end
