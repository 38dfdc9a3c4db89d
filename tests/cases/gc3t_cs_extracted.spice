* Test input: a storage node with two gates and three wiring capacitors, in the
* form `signoff extract` writes (a flat subcircuit of Magic's devices and Cw lines).
.subckt gc3t_cs WBL WWL RBL RWL VSS
X0 x sn VSS VSS sg13_hv_nmos ad=0.125p pd=1.25u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 VSS sn VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=2.3508p ps=9u w=1u l=0.5u pre_layout=0
X2 WBL WWL sn VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.9u pre_layout=0
X3 RBL RWL x VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.125p ps=1.25u w=1u l=0.45u pre_layout=0
Cw0 RBL sn 1e-16
Cw1 VSS sn 4e-16
Cw2 sn WBL 0.05f
Cw3 RBL VSS 9e-16
.ends gc3t_cs
