X0 Y net_27_5_1_47 VEE rppd l=15.34u w=0.5u
X1 VCC na VEE rppd l=12.3
+ .subckt
?#%%&garbled
