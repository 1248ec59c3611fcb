.include lna.sp
.include mixer_iq.sp
.include tia_cg.sp

.subckt rx_core vdd vss gate src x vgn vcg vlo gain lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn
xlna x gate src vgn vss lna
xmix x vlo lo_ip lo_qp lo_in lo_qn s_ip s_qp s_in s_qn vss mixer_iq
xtia vdd vss vcg gain s_ip s_qp s_in s_qn if_ip if_qp if_in if_qn tia_cg

* wire loads
* x and the switch drains span the quads and carry the largest loads
xwx x vss cparasitic c=60f
xwsip s_ip vss cparasitic c=25f
xwsqp s_qp vss cparasitic c=25f
xwsin s_in vss cparasitic c=25f
xwsqn s_qn vss cparasitic c=25f
xwgate gate vss cparasitic c=15f
xwsrc src vss cparasitic c=15f
xwlip lo_ip vss cparasitic c=10f
xwlqp lo_qp vss cparasitic c=10f
xwlin lo_in vss cparasitic c=10f
xwlqn lo_qn vss cparasitic c=10f
xwiip if_ip vss cparasitic c=10f
xwiqp if_qp vss cparasitic c=10f
xwiin if_in vss cparasitic c=10f
xwiqn if_qn vss cparasitic c=10f
xwcg vcg vss cparasitic c=20f
.ends
