* iref_core: the two LNTC sources and the subtracter, joined by hand
* PD5 of lntc5 is the BIAS port, so the comparator's tail copies its PMOS unit.
.subckt iref_core VDD VSS IDIFF BIAS

* lntc4
x1 VDD VSS PD4 PD4 NG4 KICK lntc4

* lntc5 with the start-up
x2 VDD VSS BIAS BIAS NG5 KICK lntc5

* subtracter
x3 VDD VSS NG4 BIAS IDIFF subtracter

.ends
