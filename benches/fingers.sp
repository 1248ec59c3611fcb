Gate capacitance of the LNA device at 2.44 GHz, one instance of 25 fingers against 25 instances of one finger

* the LNA drain sits near 0.29 V in the chain at tt
.param vds=0.29

* one instance with ng = 25, as the kit's PCell is modelled
vd_merged d_merged 0 dc {vds}
vg_merged g_merged 0 dc 0.5 ac 1
xmerged d_merged g_merged 0 0 sg13_lv_nmos w=250u l=0.13u ng=25

* the same 25 fingers as Magic writes them, one instance each
vd_split d_split 0 dc {vds}
vg_split g_split 0 dc 0.5 ac 1
xf1 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf2 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf3 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf4 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf5 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf6 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf7 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf8 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf9 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf10 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf11 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf12 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf13 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf14 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf15 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf16 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf17 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf18 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf19 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf20 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf21 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf22 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf23 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf24 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xf25 d_split g_split 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

* the merged device without the kit's allowance for layout parasitics
vd_bare d_bare 0 dc {vds}
vg_bare g_bare 0 dc 0.5 ac 1
xbare d_bare g_bare 0 0 sg13_lv_nmos w=250u l=0.13u ng=25 pre_layout=0

.control
* each gate bias is set for the same drain current, then one ac point is taken
dc vg_merged 0.3 1.0 1m
meas dc vgs_merged_v when i(vd_merged)=-4.59m
set vgs_merged_v = $&vgs_merged_v
dc vg_split 0.3 1.0 1m
meas dc vgs_split_v when i(vd_split)=-4.59m
set vgs_split_v = $&vgs_split_v
dc vg_bare 0.3 1.0 1m
meas dc vgs_bare_v when i(vd_bare)=-4.59m
set vgs_bare_v = $&vgs_bare_v
alter vg_merged dc = $vgs_merged_v
alter vg_split dc = $vgs_split_v
alter vg_bare dc = $vgs_bare_v

op
let id_merged_ma = -1e3 * i(vd_merged)
let id_split_ma = -1e3 * i(vd_split)
let id_bare_ma = -1e3 * i(vd_bare)
echo "id_merged_ma = $&id_merged_ma"
echo "id_split_ma = $&id_split_ma"
echo "id_bare_ma = $&id_bare_ma"

* with drain and source held, the gate current is j omega c_gg and the drain current gm - j omega c_dg
ac lin 1 2.44e9 2.44e9
let omega = 2 * pi * 2.44e9
let cgg_merged_ff = 1e15 * imag(-i(vg_merged)) / omega
let cgg_split_ff = 1e15 * imag(-i(vg_split)) / omega
let cgg_bare_ff = 1e15 * imag(-i(vg_bare)) / omega
let cdg_merged_ff = 1e15 * imag(i(vd_merged)) / omega
let cdg_split_ff = 1e15 * imag(i(vd_split)) / omega
let cdg_bare_ff = 1e15 * imag(i(vd_bare)) / omega
let gm_merged_ms = -1e3 * real(i(vd_merged))
let gm_split_ms = -1e3 * real(i(vd_split))
let gm_bare_ms = -1e3 * real(i(vd_bare))
echo "cgg_merged_ff = $&cgg_merged_ff"
echo "cgg_split_ff = $&cgg_split_ff"
echo "cgg_bare_ff = $&cgg_bare_ff"
echo "cdg_merged_ff = $&cdg_merged_ff"
echo "cdg_split_ff = $&cdg_split_ff"
echo "cdg_bare_ff = $&cdg_bare_ff"
echo "gm_merged_ms = $&gm_merged_ms"
echo "gm_split_ms = $&gm_split_ms"
echo "gm_bare_ms = $&gm_bare_ms"
.endc
.end
