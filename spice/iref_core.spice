* iref_core: the two LNTC sources and the subtracter
* The loops close outside this cell (PG4 to PD4, PG5 to BIAS), so the loop
* bench can break them without opening the drawn cell. BIAS is PD5.
.subckt iref_core VDD VSS IDIFF BIAS PG5 PD4 PG4

* lntc4
x1 VDD VSS PD4 PG4 NG4 KICK lntc4

* lntc5 with the start-up
x2 VDD VSS BIAS PG5 NG5 KICK lntc5

* subtracter
x3 VDD VSS NG4 BIAS IDIFF subtracter

.ends iref_core
