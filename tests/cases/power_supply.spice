* supply walk: a two-level core with a stacked device and a drain on the supply
.subckt leaf VDD VSS IN OUT
NM1 OUT IN VDD VDD pmos_lvt l=20n nfin=2
NM2 OUT IN VSS VSS nmos_lvt l=20n nfin=2
C1 OUT VSS 1f
.ends
.subckt stack VDD VSS IN OUT
NM1 MID IN VDD VDD pmos_lvt l=20n nfin=2
NM2 OUT IN MID VDD pmos_lvt l=20n nfin=2
NM3 VDD IN OUT VSS nmos_lvt l=20n nfin=2
.ends
.subckt top VDD VSS A Y
xa VDD VSS A B leaf
xb VDD VSS B Y stack
xc VSS VSS B Z leaf
CY Y VDD 1f
.ends
.subckt leaky VDD VSS A
R1 VDD A 1k
.ends
