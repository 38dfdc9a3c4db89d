* Two by two tile
.subckt gcram16 WWL[0] WWL[1] RWL[0] RWL[1] DIN[0] DIN[1] WE PRE_N DOUT[0] DOUT[1] VDD VSS
Xw00 wbl[0]__label0xt0 WWL[0] xr0c0_sn__a_00 VSS__b00 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.9u
Xs00 xr0c0_x xr0c0_sn VSS__s00 VSS__b00 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1.5u
Xr00 rbl[0]__p0 RWL[0] xr0c0_x VSS__b00 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xw01 wbl[1]__label1xt0 WWL[0] xr0c1_sn__a_01 VSS__b01 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.9u
Xs01 xr0c1_x xr0c1_sn VSS__s01 VSS__b01 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1.5u
Xr01 rbl[1]__p0 RWL[0] xr0c1_x VSS__b01 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xw10 wbl[0]__label0xt1 WWL[1] xr1c0_sn__a_10 VSS__b10 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.9u
Xs10 xr1c0_x xr1c0_sn VSS__s10 VSS__b10 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1.5u
Xr10 rbl[0]__p1 RWL[1] xr1c0_x VSS__b10 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xw11 wbl[1]__label1xt1 WWL[1] xr1c1_sn__a_11 VSS__b11 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.9u
Xs11 xr1c1_x xr1c1_sn VSS__s11 VSS__b11 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1.5u
Xr11 rbl[1]__p1 RWL[1] xr1c1_x VSS__b11 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xn0 wbl[0] xw0_nb VSS__w0 VSS__w0 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xpa0 VDD__w0a xw0_nb wbl[0] VDD__w0a sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xpb0 wbl[0] xw0_nb VDD__w0b VDD__w0a sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xq0 VDD__p0 PRE_N rbl[0] VDD__p0 sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xi0 DOUT[0] rbl[0] VSS__i0 VSS__i0 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xn1 wbl[1] xw1_nb VSS__w1 VSS__w1 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Xpa1 VDD__w1a xw1_nb wbl[1] VDD__w1a sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xpb1 wbl[1] xw1_nb VDD__w1b VDD__w1a sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xq1 VDD__p1 PRE_N rbl[1] VDD__p1 sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.4u
Xi1 DOUT[1] rbl[1] VSS__i1 VSS__i1 sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.45u
Rw0 VSS VSS__m 1
Rw1 VSS__m VSS__t0 1
Rw2 VSS__t0 VSS__s00 2
Rw3 VSS__b00 VSS__s00 5
Rw4 VSS__t0 VSS__s10 2
Rw5 VSS__b10 VSS__s10 5
Rw6 VSS VSS__w0 1
Rw7 VSS VSS__i0 1
Rw8 VDD VDD__w0a 1
Rw9 VDD__w0a VDD__w0b 0.5
Rw10 VDD VDD__p0 1
Rw11 rbl[0] rbl[0]__p0 3
Rw12 wbl[0] wbl[0]__label0xt0 3
Rw13 rbl[0] rbl[0]__p1 3
Rw14 wbl[0] wbl[0]__label0xt1 3
Rw15 VSS__m VSS__t1 1
Rw16 VSS__t1 VSS__s01 2
Rw17 VSS__b01 VSS__s01 5
Rw18 VSS__t1 VSS__s11 2
Rw19 VSS__b11 VSS__s11 5
Rw20 VSS VSS__w1 1
Rw21 VSS VSS__i1 1
Rw22 VDD VDD__w1a 1
Rw23 VDD__w1a VDD__w1b 0.5
Rw24 VDD VDD__p1 1
Rw25 rbl[1] rbl[1]__p0 3
Rw26 wbl[1] wbl[1]__label1xt0 3
Rw27 rbl[1] rbl[1]__p1 3
Rw28 wbl[1] wbl[1]__label1xt1 3
Rlabel0 WE WE__label9xt0 0.01
Cw00 rbl[0] VSS__t0 10f
Cw01 rbl[0]__p1 rbl[0] 2f
Cw02 rbl[0]__p0 wbl[0] 3f
Cw10 rbl[1] VSS__t1 10f
Cw11 rbl[1]__p1 rbl[1] 2f
Cw12 rbl[1]__p0 wbl[1] 3f
.ends gcram16
