* homrail top levels: instances only

.subckt hr_comparator vdd vddl vss inp inn ibias en tm out

* CONTROL LEVEL-UP
xlven en en_hv enb_hv vddl vdd vss hr_lvlup
xlvtm tm tm_hv tmb_hv vddl vdd vss hr_lvlup

* BIAS
xbias ibias en_hv enb_hv nbias pbias ncas pcas vdd vss hr_bias

* INPUT NETWORK AND TEST LOOP
xtm inp inn gp gn out_hv outb_hv tm_hv tmb_hv en_hv enb_hv vdd vss hr_tmloop

* INPUT STAGE
xcore gp gn ndp ndm pdp pdm tailn tailp loop loop nbias pbias en_hv enb_hv vdd vss hr_core

* P TAIL SLEW
xslew gp gn tailp pbias vdd vss hr_tailslew

* BIAS VALID
xvalid ncas nbias pbias en_hv enb_hv ok_hv okb_hv vdd vss hr_valid

* GAIN AND OUTPUT
* The fold's output and the output path wait for the bias-valid flag rather than EN.
xfold ndp ndm pdp pdm vo nbias pbias ncas pcas en_hv okb_hv vdd vss hr_fcgain
xout vo en ok_hv okb_hv out_hv outb_hv out vdd vddl vss hr_outbuf

* ESTIMATED WIRE LOADS
xwires gp gn tailn tailp ndp ndm pdp pdm vo out_hv outb_hv vss hr_wires

.ends hr_comparator


.subckt homrail vdd vddl vss inp inn ibias en tm out clk rst_n meas
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 ovf done

xcomp vdd vddl vss inp inn ibias en tm out hr_comparator
xcount clk rst_n meas out
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 ovf done
+ vddl vss hr_counter

.ends homrail
