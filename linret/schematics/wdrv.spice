* ${cell}: write driver
.subckt ${cell} DIN WE WBL VDD VSS
XNA NB DIN NA VSS sg13_hv_nmos w=${w_nand_n}u l=${l_n}u ng=1 m=1
XNB NA WE VSS VSS sg13_hv_nmos w=${w_nand_n}u l=${l_n}u ng=1 m=1
XPA NB DIN VDD VDD sg13_hv_pmos w=${w_nand_p}u l=${l_p}u ng=1 m=1
XPB NB WE VDD VDD sg13_hv_pmos w=${w_nand_p}u l=${l_p}u ng=1 m=1
XNO WBL NB VSS VSS sg13_hv_nmos w=${w_out_n}u l=${l_n}u ng=1 m=1
XPO WBL NB VDD VDD sg13_hv_pmos w=${w_out_p}u l=${l_p}u ng=1 m=${nf_out_p}
.ends ${cell}
