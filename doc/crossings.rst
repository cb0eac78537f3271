Crossings and mismatch
======================

The lock's five corners are not every case that the specification's ranges allow. Before the
corners count as closed, each block's shortest bench runs once at the crossings below, outside
CI, and a short mismatch run records how the spread of the main figures moves. The sections
below the headings are written by ``bench/crossings.py`` from ``make crossings``, its
``ibias`` record and ``make mismatch``, each naming its run.

Crossings
---------

The corners are in ``bench/crossings.toml``. Each block is covered by its shortest bench:

- ``gm`` for hr_inpairs with hr_gmeq, loaded by hr_fcgain's fold nodes
- ``loop`` for the equalizer's follower loop
- ``delay`` for the fold, the output path, hr_bias and the input gates
- ``enable`` for hr_lvlup, hr_valid and the start-up of every bias
- ``recovery`` for hr_tailslew

.. section: crossings

`make crossings` on 2026-12-25, commit 3cf43d5: each bench at each corner of
``bench/crossings.toml`` as one run of ``signoff sim``, nominal devices, on
the extracted layout of hr_core and the schematic of every other block. A status is signoff's own verdict on the row, and signoff words it
"on the schematic" whenever any block of the run is a schematic.

``gm``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread
     - gm_min_us
     - in_hi_ua
   * - ff_hot_lowv
     - 1.122 (met)
     - 272.2
     - 58.4
   * - ss_hot_bcs
     - 1.143 (met)
     - 255.4
     - 55.63
   * - ss_cold_bcs
     - 1.126 (met)
     - 348.3
     - 57.24
   * - ff_cold_wcs
     - 1.114 (met)
     - 391.8
     - 65.22
   * - ff_hot_wcs
     - 1.083 (met)
     - 285.9
     - 61.65
   * - sf_hot
     - 1.171 (missed)
     - 258.4
     - 55.78
   * - sf_cold
     - 1.132 (met)
     - 372.3
     - 61.83
   * - fs_hot
     - 1.094 (met)
     - 269.2
     - 58.15
   * - fs_cold
     - 1.121 (met)
     - 378
     - 64.73
   * - ss_cold_highv
     - 1.114 (met)
     - 366.1
     - 61.49

``loop``

.. list-table::
   :header-rows: 1

   * - Corner
     - equalizer_stability
   * - ff_hot_lowv
     - 54.3 deg (met)
   * - ss_hot_bcs
     - 55.82 deg (met)
   * - ss_cold_bcs
     - 53.4 deg (met)
   * - ff_cold_wcs
     - 53.17 deg (met)
   * - ff_hot_wcs
     - 53.86 deg (met)
   * - sf_hot
     - 54.57 deg (met)
   * - sf_cold
     - 53.22 deg (met)
   * - fs_hot
     - 54.27 deg (met)
   * - fs_cold
     - 52.88 deg (met)
   * - ss_cold_highv
     - 52.86 deg (met)

``delay``

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_vcm_lo
     - delay_vcm_mid
     - delay_vcm_hi
     - delay_ratio
     - delay_stretch
     - delay_ratio_all
     - tpd_max_ns
   * - ff_hot_lowv
     - 5.41 ns (met)
     - 5.426 ns (met)
     - 6.248 ns (met)
     - 1.155 (met)
     - 6.248 ns (missed)
     - 1.155 (met)
     - 6.248
   * - ss_hot_bcs
     - 6.055 ns (met)
     - 6.124 ns (met)
     - 6.999 ns (met)
     - 1.156 (met)
     - 6.999 ns (missed)
     - 1.156 (met)
     - 6.999
   * - ss_cold_bcs
     - 4.467 ns (met)
     - 4.535 ns (met)
     - 5.278 ns (met)
     - 1.188 (met)
     - 5.278 ns (met)
     - 1.188 (met)
     - 5.278
   * - ff_cold_wcs
     - 3.664 ns (met)
     - 3.667 ns (met)
     - 4.442 ns (met)
     - 1.212 (met)
     - 4.442 ns (met)
     - 1.212 (met)
     - 4.442
   * - ff_hot_wcs
     - 5.07 ns (met)
     - 5.067 ns (met)
     - 5.948 ns (met)
     - 1.174 (met)
     - 5.948 ns (met)
     - 1.174 (met)
     - 5.948
   * - sf_hot
     - 5.764 ns (met)
     - 5.772 ns (met)
     - 6.623 ns (met)
     - 1.149 (met)
     - 6.623 ns (missed)
     - 1.149 (met)
     - 6.623
   * - sf_cold
     - 3.913 ns (met)
     - 3.917 ns (met)
     - 4.695 ns (met)
     - 1.206 (met)
     - 4.695 ns (met)
     - 1.206 (met)
     - 4.695
   * - fs_hot
     - 5.654 ns (met)
     - 5.697 ns (met)
     - 6.566 ns (met)
     - 1.161 (met)
     - 6.566 ns (missed)
     - 1.161 (met)
     - 6.566
   * - fs_cold
     - 3.853 ns (met)
     - 3.862 ns (met)
     - 4.659 ns (met)
     - 1.209 (met)
     - 4.659 ns (met)
     - 1.209 (met)
     - 4.659
   * - ss_cold_highv
     - 4.202 ns (met)
     - 4.215 ns (met)
     - 5.007 ns (met)
     - 1.193 (met)
     - 5.007 ns (met)
     - 1.193 (met)
     - 5.007

``enable``

.. list-table::
   :header-rows: 1

   * - Corner
     - enable_time
     - enable_edges
   * - ff_hot_lowv
     - 244.1 ns (met)
     - 0
   * - ss_hot_bcs
     - 260.5 ns (met)
     - 0
   * - ss_cold_bcs
     - 233.7 ns (met)
     - 0
   * - ff_cold_wcs
     - 221.9 ns (met)
     - 0
   * - ff_hot_wcs
     - 243.7 ns (met)
     - 0
   * - sf_hot
     - 251.8 ns (met)
     - 0
   * - sf_cold
     - 225.1 ns (met)
     - 0
   * - fs_hot
     - 252.6 ns (met)
     - 0
   * - fs_cold
     - 228.1 ns (met)
     - 0
   * - ss_cold_highv
     - 237.6 ns (met)
     - 0

``recovery``

.. list-table::
   :header-rows: 1

   * - Corner
     - overload_recovery
     - overload_recovery_stretch
     - cm_jump_recovery
     - overload_ratio
   * - ff_hot_lowv
     - 8.747 ns (met)
     - 1.519 (missed)
     - 6.753 ns (met)
     - 1.519
   * - ss_hot_bcs
     - 10.29 ns (missed)
     - 1.561 (missed)
     - 7.665 ns (met)
     - 1.561
   * - ss_cold_bcs
     - 8.469 ns (met)
     - 1.847 (missed)
     - 5.209 ns (met)
     - 1.847
   * - ff_cold_wcs
     - 5.48 ns (met)
     - 1.618 (missed)
     - 4.373 ns (met)
     - 1.618
   * - ff_hot_wcs
     - 8.353 ns (met)
     - 1.625 (missed)
     - 6.214 ns (met)
     - 1.625
   * - sf_hot
     - 9.404 ns (met)
     - 1.552 (missed)
     - 7.197 ns (met)
     - 1.552
   * - sf_cold
     - 6.038 ns (met)
     - 1.709 (missed)
     - 4.609 ns (met)
     - 1.709
   * - fs_hot
     - 9.175 ns (met)
     - 1.564 (missed)
     - 7.139 ns (met)
     - 1.564
   * - fs_cold
     - 5.928 ns (met)
     - 1.559 (missed)
     - 4.571 ns (met)
     - 1.559
   * - ss_cold_highv
     - 6.529 ns (met)
     - 1.692 (missed)
     - 4.906 ns (met)
     - 1.692

.. section: crossings end

Every block works at every crossing, and every locked row holds there. Two rows of our own
miss, besides the stretch rows:

- gm_spread at sf_hot, 1.171 against 1.15. Before the catches of the monitor and of the tail
  mirror were added for the overload recovery, it met 1.15 at every crossing (1.146 at
  fs_cold the closest, ``make crossings`` at commit 1060a13). The mirror catch is the cause,
  as the section on the bias current below shows.
- overload_recovery at ss_hot_bcs, 10.29 ns against 10 (9.92 ns at ss_hot, whose passives
  are wcs).

Both stand in ``signoff/pending``. The stretch delay (6 ns) misses wherever ss_hot's does,
at the hot crossings with slow pMOS or low supply, up to 7.0 ns at ss_hot_bcs, and
overload_recovery_stretch misses at every crossing (1.52 to 1.85). Stretch rows gate nothing.

Bias current
------------

IBIAS comes from outside the macro, so the gm spread is also recorded with IBIAS at 8 and
12 uA, 20 % either side of its nominal 10 uA. ``python3 bench/crossings.py ibias`` writes a
copy of the gm deck for each current into the build folder and runs it at the lock's five
corners and every crossing.

.. section: ibias

``bench/crossings.py ibias`` on 2026-12-25, commit daaba30 with uncommitted changes: the gm bench with IBIAS at
8 and 12 uA at the lock's five corners and every corner of
``bench/crossings.toml``, one run of ``signoff sim`` each, nominal devices, on
the extracted layout of hr_core and the schematic of every other block. The limit is the gm spread row's 1.15.

``gm_ib8``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread_ib8
     - gm_min_us
     - gm_max_us
     - vcm_at_min_v
   * - tt
     - 1.076 (met)
     - 289.6
     - 311.6
     - 0
   * - ss_hot
     - 1.118 (met)
     - 226.2
     - 252.9
     - 3
   * - ss_cold
     - 1.115 (met)
     - 305.8
     - 340.9
     - 2.09
   * - ff_cold
     - 1.121 (met)
     - 339.9
     - 381
     - 0
   * - ff_hot
     - 1.09 (met)
     - 245.8
     - 268
     - 0
   * - ff_hot_lowv
     - 1.087 (met)
     - 242.8
     - 264.1
     - 3
   * - ss_hot_bcs
     - 1.118 (met)
     - 226.2
     - 252.9
     - 3
   * - ss_cold_bcs
     - 1.115 (met)
     - 305.8
     - 340.9
     - 2.09
   * - ff_cold_wcs
     - 1.118 (met)
     - 340.8
     - 381
     - 0
   * - ff_hot_wcs
     - 1.088 (met)
     - 246.4
     - 268
     - 0
   * - sf_hot
     - 1.142 (met)
     - 229.1
     - 261.7
     - 3
   * - sf_cold
     - 1.119 (met)
     - 328.5
     - 367.8
     - 2.78
   * - fs_hot
     - 1.076 (met)
     - 237.1
     - 255.2
     - 0
   * - fs_cold
     - 1.123 (met)
     - 329
     - 369.6
     - 0
   * - ss_cold_highv
     - 1.102 (met)
     - 322.7
     - 355.6
     - 2.69

``gm_ib12``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread_ib12
     - gm_min_us
     - gm_max_us
     - vcm_at_min_v
   * - tt
     - 1.102 (met)
     - 366.9
     - 404.4
     - 3.3
   * - ss_hot
     - 1.17 (missed)
     - 279.7
     - 327.1
     - 3
   * - ss_cold
     - 1.133 (met)
     - 387.1
     - 438.7
     - 2.02
   * - ff_cold
     - 1.115 (met)
     - 437.1
     - 487.1
     - 0
   * - ff_hot
     - 1.113 (met)
     - 312.2
     - 347.4
     - 3.6
   * - ff_hot_lowv
     - 1.168 (missed)
     - 293.7
     - 342.9
     - 3
   * - ss_hot_bcs
     - 1.17 (missed)
     - 279.7
     - 327.1
     - 3
   * - ss_cold_bcs
     - 1.133 (met)
     - 387.1
     - 438.7
     - 2.02
   * - ff_cold_wcs
     - 1.111 (met)
     - 438.4
     - 487.1
     - 0
   * - ff_hot_wcs
     - 1.113 (met)
     - 312.2
     - 347.4
     - 3.6
   * - sf_hot
     - 1.202 (missed)
     - 282.6
     - 339.7
     - 3
   * - sf_cold
     - 1.141 (met)
     - 412.4
     - 470.5
     - 2.72
   * - fs_hot
     - 1.132 (met)
     - 291.9
     - 330.3
     - 3
   * - fs_cold
     - 1.119 (met)
     - 422.6
     - 473.1
     - 0
   * - ss_cold_highv
     - 1.122 (met)
     - 405.9
     - 455.6
     - 2.63

.. section: ibias end

At 8 uA the spread holds 1.15 everywhere (1.142 at sf_hot the closest). At 12 uA it misses
at sf_hot (1.202), ss_hot and ss_hot_bcs (1.17) and ff_hot_lowv (1.168), all hot and at
3.0 V, each with its least gm at VCM = 3 V, the top of the range.
The misses are listed in ``signoff/pending``, and the datasheet rates IBIAS at 10 uA only.

To find the cause we ran the gm bench with and without the mirror catch of hr_gmeq (xmq1,
xmq2, xmqs and xmqc removed in a scratch copy of commit 231e6ae), both on the schematic. The
gm bench is a DC sweep, so the extraction's capacitors cannot move it, and the run with the
catch on the extracted core gave the same figures to four digits.

.. list-table::
   :header-rows: 1

   * - Case
     - Spread with the catch
     - Spread without
     - Least gm (uS), both
     - Greatest gm (uS), with and without
   * - sf_hot, 10 uA
     - 1.171
     - 1.123
     - 258.4
     - 302.6 and 290.2
   * - sf_hot, 12 uA
     - 1.202
     - 1.160
     - 282.6
     - 339.7 and 327.8
   * - ss_hot, 12 uA
     - 1.170
     - 1.135
     - 279.7
     - 327.1 and 317.4
   * - ff_hot_lowv, 12 uA
     - 1.168
     - 1.146
     - 293.7
     - 342.9 and 336.4

The catch leaves the least gm untouched, since at VCM = 3 V the n pair runs at its clamp. It
adds 10 to 12 uS (about 4 %) between VCM = 0.5 and 1.5 V, where the p pair works alone and In
should sit at its floor. xmqc draws its current from dn, part of it through xmpd, and the n
tail mirrors that part, so In's floor and the n pair's share of the gm rise. Without the catch, sf_hot
at 10 uA meets 1.15, and with IBIAS at 12 uA sf_hot still misses (1.160), so the catch
explains most but not all of that miss. Every part of the catch is drawn in hr_gmeq, and we
found no mend outside it.

Mismatch
--------

gm spread and delay ratio at tt, and the offset at ss_hot and ff_hot, each over 40 samples.
The locked offset rows stay at tt, 40 samples, in CI.

A sigma taken from 40 samples is itself uncertain by about 11% (one standard error), and the
offset bench at tt has read between 2.6 and 4.1 mV on different draws and commits. The record
therefore also runs the offset at tt over 200 samples. signoff gives each sample its seed by its
number, so samples 1 to 40 of that run are the draw that the locked rows judge in CI, and the
table shows them again beside the whole 200. A sample takes about 16 s at tt, so the 200
add about 20 minutes to ``make mismatch`` at ``--jobs 3``.

Before the record itself, the 200 samples were run once with ``signoff sim`` on the circuit
of commit 231e6ae (extracted core). They gave sigmas of 3.13, 3.02 and 2.85 mV at VCM =
0.1 V, VDD/2 and VDD - 0.1 V, and their first 40 gave 3.55, 3.42 and 2.87 mV, the figures
of the locked rows in CI.

.. section: mismatch

`make mismatch` on 2026-12-25, commit daaba30 with uncommitted changes: 40 fixed-seed mismatch samples a
corner through ``signoff sim``, on the extracted layout of hr_core and the schematic of every other block. Sigma is the sample standard
deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Figure
     - Samples
     - Mean
     - Sigma
     - Range
     - Note
   * - tt
     - gm
     - spread
     - 40
     - 1.108
     - 0.018
     - 1.078 to 1.17
     -  
   * - tt
     - gm
     - gm_min_us
     - 40
     - 327
     - 9.89
     - 298 to 343.9
     -  
   * - tt
     - gm
     - gm_max_us
     - 40
     - 362.2
     - 10.7
     - 345 to 390.8
     -  
   * - tt
     - delay
     - tpd_ratio
     - 40
     - 1.234
     - 0.0373
     - 1.18 to 1.312
     -  
   * - tt
     - delay
     - tpd_ratio_all
     - 40
     - 1.234
     - 0.0373
     - 1.18 to 1.312
     -  
   * - tt
     - delay
     - tpd_max_ns
     - 40
     - 5.531
     - 0.274
     - 5.118 to 6.166
     -  
   * - ss_hot
     - offset
     - vos_lo_mv
     - 40
     - 0.05768
     - 3.42
     - -6.211 to 10.53
     -  
   * - ss_hot
     - offset
     - vos_mid_mv
     - 40
     - -0.1087
     - 3.25
     - -5.871 to 9.787
     -  
   * - ss_hot
     - offset
     - vos_hi_mv
     - 40
     - -0.8528
     - 2.9
     - -6.889 to 5.725
     -  
   * - ff_hot
     - offset
     - vos_lo_mv
     - 40
     - 1.022
     - 3.57
     - -5.535 to 11.83
     -  
   * - ff_hot
     - offset
     - vos_mid_mv
     - 40
     - 0.7056
     - 3.38
     - -5.411 to 10.92
     -  
   * - ff_hot
     - offset
     - vos_hi_mv
     - 40
     - -1.064
     - 2.81
     - -6.751 to 4.852
     -  

.. section: mismatch end

Under mismatch the delay ratio at tt reached 1.312 in the worst sample of 40, against the
specification's 1.4 on nominal devices, and the longest delay of any sample was 6.17 ns. The
record before the offset source change and the catches (commit 303bbd3) had reached 1.399.
The gm spread exceeds our 1.15 in some samples (up to 1.17), which the nominal row does not
see. The offset sigma at ss_hot and ff_hot, 2.8 to 3.6 mV, stays within the 5 mV of the
locked rows, which CI judges at tt.
