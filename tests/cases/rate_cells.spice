* rate test tile, extracted
.subckt tile WWL RWL VDD VSS
X0 SN WWL VSS__label1xt1 VSS__label1xt1 sg13_hv_nmos w=1u l=0.45u
X1 RBL RWL SN VSS sg13_hv_nmos w=1u l=0.45u
R0 VSS VSS__label1xt1 12.5
R1 VSS__label1xt1 VSS__label1xt2 3.1
r2 VSS__label1xt2 VSS 0.8
R3 VSS__label1xt2 SN 1.2k
R4 VDD VDD__label2xt1 4.0
C0 VSS__label1xt2 VDD 1.5f
.ends tile
