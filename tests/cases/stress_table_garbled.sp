a table row that lost its schematic column
* hbt xa.QA  ca  ba  ea
.end
