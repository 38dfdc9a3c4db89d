* Provisional cells of the second review

* sense_inv: static inverter RBL -> DOUT. The P/N ratio puts VM near 1.5 V
* at tt, 125 degC, 3.0 V.
.subckt sense_inv in out vdd vss wnmos=1.00u lnmos=0.45u wpmos=2.50u lpmos=0.40u
XN out in vss vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XP out in vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends sense_inv

* rbl_pre: RBL precharge to VDD while PRE_N is low.
.subckt rbl_pre pre_n rbl vdd wpmos=1.00u lpmos=0.40u
XP rbl pre_n vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends rbl_pre

* wdrv: WBL = DIN when WE, else VSS (NAND2 and inverter).
.subckt wdrv din we wbl vdd vss
+ wnand_n=1.00u wnand_p=1.00u wout_n=1.00u wout_p=2.00u lnmos=0.45u lpmos=0.40u
XNA nb  din na  vss sg13_hv_nmos w={wnand_n} l={lnmos} ng=1
XNB na  we  vss vss sg13_hv_nmos w={wnand_n} l={lnmos} ng=1
XPA nb  din vdd vdd sg13_hv_pmos w={wnand_p} l={lpmos} ng=1
XPB nb  we  vdd vdd sg13_hv_pmos w={wnand_p} l={lpmos} ng=1
XNO wbl nb  vss vss sg13_hv_nmos w={wout_n}  l={lnmos} ng=1
XPO wbl nb  vdd vdd sg13_hv_pmos w={wout_p}  l={lpmos} ng=1
.ends wdrv
