Figures across runs
===================

We keep here the locked rows that moved between whole CI runs, with the cause where it was
found. Every figure is the worst corner of its row, on the extracted core with every other
block as its schematic, from ``.ci/run`` on a clean clone.

Ready-for-silicon circuit
-------------------------

Against the CI run of commit 5c792b7, the CI run of commit e1bc720 moved these locked rows
the wrong way. All stayed met.

=======================================  =============  =============  ===============================================
Row                                      5c792b7        e1bc720        Cause
=======================================  =============  =============  ===============================================
delay at VCM = VDD - 0.1 V, ss_hot       6.949 ns       7.003 ns       more load on the inputs (INP dummies,
                                                                       hr_tailslew's gates)
delay ratio, ff_cold                     1.2106         1.213          not isolated
supply current, tt                       333.6 uA       348.8 uA       hr_tailslew's 10 uA replica source and hr_valid
enable time, ss_hot                      239.2 ns       261 ns         OUT waits for the bias-valid flag
equalizer phase margin, worst            59.4 deg       53.2 deg       the redrawn hr_gmeq (see the layout notes)
gm spread, worst                         1.139          1.143          the catches of the overload recovery
test-mode error, ss_cold                 -11.4 %        -11.8 %        not isolated
systematic offset, ff_hot                1.636 mV       1.693 mV       not isolated
offset sigma at 0.1 V and VDD/2, tt      3.07, 3.05 mV  3.55, 3.42 mV  the fixed-seed draw (see the design failures)
=======================================  =============  =============  ===============================================

The CI run of commit e1bc720 took 20 minutes 2 seconds on 8 cores and 116.3 core-minutes. A
later run on commit ba0cb1e, which changed only documents, comments and the datasheet
writer, ended with the same verdicts in 23 minutes 3 seconds and 132.4 core-minutes.

Recovery, bias-valid flag and faster test-mode bench
----------------------------------------------------

Against the CI run of commit e1bc720, the CI run of commit 9f4cdae moved these locked rows
the wrong way. All stayed met. The delay at VCM = VDD - 0.1 V moved the right way, from
7.003 to 6.994 ns at ss_hot.

=======================================  =============  =============  ===============================================
Row                                      e1bc720        9f4cdae        Cause
=======================================  =============  =============  ===============================================
supply current, tt                       348.8 uA       351.1 uA       the latched flag's ncas copy (3.1 uA against
                                                                       1.25 uA) and the wider monitor catch
enable time, ss_hot                      261 ns         263.8 ns       not isolated, likely the latched flag
test-mode error, ss_cold                 -11.8 %        -12.7 %        the cheaper test-mode bench, which read -12.64 %
                                                                       on the circuit of 231e6ae
delay ratio, ff_cold                     1.213          1.214          not isolated
equalizer phase margin, worst            53.2 deg       53.09 deg      not isolated
=======================================  =============  =============  ===============================================

The offset sigma at tt fell from 3.55, 3.42 and 2.87 mV to 2.91, 2.80 and 2.68 mV. The added
devices change the fixed-seed draw, and the 200-sample record at 231e6ae read 3.13, 3.02 and
2.85 mV, so the fall is taken as the draw's, not the circuit's.
