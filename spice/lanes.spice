* lane clocks: a cmlbuf and a cml2cmos on each tank
.subckt lanes ip in qp qn en vbn cki ckib ckq ckqb vdd vss
xbuf_i ip in lane_ip lane_in vbn en vdd vss cmlbuf
xcmos_i lane_ip lane_in cki ckib en vdd vss cml2cmos
xbuf_q qp qn lane_qp lane_qn vbn en vdd vss cmlbuf
xcmos_q lane_qp lane_qn ckq ckqb en vdd vss cml2cmos
.ends lanes
