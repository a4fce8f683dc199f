* ports of the small LEF case
.subckt block a b
+ vdd vss
.ends
