* Whole-circuit bench fixture without random sources

* Supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 dc 100u
rref iref 0 2meg

* Radio divider load on its own supply and bias
vsupply_load vdd_load 0 {vdd}
iref_load 0 nbias_load dc 100u
rref_load nbias_load 0 2meg
xload_bias nbias_load nbias_load 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2
+ ad=0.58 as=0.87 pd=4.58 ps=6.87 nrd=0.0725 nrs=0.0725
xload outp outn load_qp load_qn nbias_load vdd_load vdd_load 0 cml_div2
