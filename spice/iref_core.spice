* iref_core: the two LNTC sources and the subtracter, joined by hand
.subckt iref_core VDD VSS IDIFF BIAS
x1 VDD VSS PD4 PD4 NG4 KICK lntc4
x2 VDD VSS PD5 PD5 NG5 KICK lntc5
x3 VDD VSS NG4 PD5 IDIFF subtracter
.ends
