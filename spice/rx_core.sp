.include lna.sp
.include mixer_iq.sp
.include tia_cg.sp

.subckt rx_core vdd vss gate src x vgn vcg vlo gain lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn
xlna x gate src vgn vss lna
xmix x vlo lo_ip lo_qp lo_in lo_qn s_ip s_qp s_in s_qn vss mixer_iq
xtia vdd vss vcg gain s_ip s_qp s_in s_qn if_ip if_qp if_in if_qn tia_cg
.ends
