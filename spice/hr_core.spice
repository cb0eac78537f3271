* hr_core: the input pairs and the equalizer abutted, with the tail wires drawn

.subckt hr_core gp gn ndp ndm pdp pdm tailn tailp lb_a lb_b nbias pbias en_hv enb_hv vdd vss
xpairs gp gn tailn tailp ndp ndm pdp pdm vdd vss hr_inpairs
xgmeq tailp tailn lb_a lb_b nbias pbias en_hv enb_hv vdd vss hr_gmeq
.ends hr_core
