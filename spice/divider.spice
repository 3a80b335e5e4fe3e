* divide by 32: cml divide by two, then four tspc stages
.subckt divider ckp ckn en div_out vbn vdd vss
xcml ckp ckn en cml_p cml_n vbn vdd vss div2_cml
xcmos cml_p cml_n clock1 unused en vdd vss cml2cmos_lite
xtspc1 clock1 en clock2 tspc1_b vdd vss tspc_div2
xtspc2 clock2 en clock3 tspc2_b vdd vss tspc_div2
xtspc3 clock3 en clock4 tspc3_b vdd vss tspc_div2
xtspc4 clock4 en div_out tspc4_b vdd vss tspc_div2
.ends divider
