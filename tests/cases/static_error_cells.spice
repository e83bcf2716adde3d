* three small cells for the mismatch rewrite
.subckt pfd VDD VSS A Y
NM1 Y A VDD VDD pmos_lvt l=20n nfin=4
NM2 Y A VSS VSS nmos_lvt l=20n nfin=1
.ends
.subckt cp VDD VSS VC VX
NM17 OA VX TAIL VSS nmos_lvt l=40n nfin=16
NM5 PD UP VC VSS nmos_lvt l=20n nfin=16
C1 VC VSS 1f
.ends
.subckt bias VDD VSS EN
NM1 A EN VSS VSS nmos_lvt l=80n nfin=64
.ends
.subckt delay_cell VDD VSS A Y
NM1 Y A VSS VSS nmos_lvt l=20n nfin=2
.ends
