* Two resistors on VSS
.subckt pair A VSS
R1 VSS VSS__label1xt0 10
R2 VSS__label1xt0 VSS__label1xt1 20
Rlabel0 A A__label2xt0 0.5
X0 A A VSS__label1xt1 VSS__label1xt0 sg13_hv_nmos w=1u l=0.45u
C0 A VSS__label1xt1 1f
.ends pair
