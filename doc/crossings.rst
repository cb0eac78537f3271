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

`make crossings` on 2026-12-25, commit f0506e0: each bench at each corner of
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
     - 5.431 ns (met)
     - 5.421 ns (met)
     - 6.252 ns (met)
     - 1.153 (met)
     - 6.252 ns (missed)
     - 1.153 (met)
     - 6.252
   * - ss_hot_bcs
     - 6.056 ns (met)
     - 6.112 ns (met)
     - 6.999 ns (met)
     - 1.156 (met)
     - 6.999 ns (missed)
     - 1.156 (met)
     - 6.999
   * - ss_cold_bcs
     - 4.467 ns (met)
     - 4.525 ns (met)
     - 5.277 ns (met)
     - 1.187 (met)
     - 5.277 ns (met)
     - 1.187 (met)
     - 5.277
   * - ff_cold_wcs
     - 3.666 ns (met)
     - 3.666 ns (met)
     - 4.446 ns (met)
     - 1.213 (met)
     - 4.446 ns (met)
     - 1.213 (met)
     - 4.446
   * - ff_hot_wcs
     - 5.097 ns (met)
     - 5.067 ns (met)
     - 5.953 ns (met)
     - 1.175 (met)
     - 5.953 ns (met)
     - 1.175 (met)
     - 5.953
   * - sf_hot
     - 5.767 ns (met)
     - 5.765 ns (met)
     - 6.625 ns (met)
     - 1.149 (met)
     - 6.625 ns (missed)
     - 1.149 (met)
     - 6.625
   * - sf_cold
     - 3.914 ns (met)
     - 3.914 ns (met)
     - 4.698 ns (met)
     - 1.207 (met)
     - 4.698 ns (met)
     - 1.207 (met)
     - 4.698
   * - fs_hot
     - 5.663 ns (met)
     - 5.689 ns (met)
     - 6.567 ns (met)
     - 1.16 (met)
     - 6.567 ns (missed)
     - 1.16 (met)
     - 6.567
   * - fs_cold
     - 3.854 ns (met)
     - 3.86 ns (met)
     - 4.66 ns (met)
     - 1.209 (met)
     - 4.66 ns (met)
     - 1.209 (met)
     - 4.66
   * - ss_cold_highv
     - 4.202 ns (met)
     - 4.212 ns (met)
     - 5.008 ns (met)
     - 1.193 (met)
     - 5.008 ns (met)
     - 1.193 (met)
     - 5.008

``enable``

.. list-table::
   :header-rows: 1

   * - Corner
     - enable_time
     - enable_edges
   * - ff_hot_lowv
     - 239.1 ns (met)
     - 0
   * - ss_hot_bcs
     - 255.3 ns (met)
     - 0
   * - ss_cold_bcs
     - 229 ns (met)
     - 0
   * - ff_cold_wcs
     - 217.6 ns (met)
     - 0
   * - ff_hot_wcs
     - 238.7 ns (met)
     - 0
   * - sf_hot
     - 246.7 ns (met)
     - 0
   * - sf_cold
     - 220.7 ns (met)
     - 0
   * - fs_hot
     - 247.5 ns (met)
     - 0
   * - fs_cold
     - 223.6 ns (met)
     - 0
   * - ss_cold_highv
     - 233 ns (met)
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
     - 10.19 ns (missed)
     - 1.86 (missed)
     - 6.701 ns (met)
     - 1.86
   * - ss_hot_bcs
     - 10.88 ns (missed)
     - 1.726 (missed)
     - 7.591 ns (met)
     - 1.726
   * - ss_cold_bcs
     - 8.976 ns (met)
     - 1.962 (missed)
     - 5.207 ns (met)
     - 1.962
   * - ff_cold_wcs
     - 7.342 ns (met)
     - 2.337 (missed)
     - 4.378 ns (met)
     - 2.337
   * - ff_hot_wcs
     - 8.287 ns (met)
     - 1.659 (missed)
     - 6.179 ns (met)
     - 1.659
   * - sf_hot
     - 10.36 ns (missed)
     - 1.78 (missed)
     - 7.133 ns (met)
     - 1.78
   * - sf_cold
     - 7.368 ns (met)
     - 2.195 (missed)
     - 4.613 ns (met)
     - 2.195
   * - fs_hot
     - 10.55 ns (missed)
     - 1.841 (missed)
     - 7.085 ns (met)
     - 1.841
   * - fs_cold
     - 7.092 ns (met)
     - 2.105 (missed)
     - 4.578 ns (met)
     - 2.105
   * - ss_cold_highv
     - 7.748 ns (met)
     - 2.07 (missed)
     - 4.908 ns (met)
     - 2.07

.. section: crossings end

Every block works at every crossing, and every locked row holds there. The gm spread, which
missed our 1.15 at fs_cold (1.152) before the M3 offset current was lowered from about 0.7 to
0.67 uA (xmoff 7.3 um long, see "gm spread at the skewed cold crossings" in the design
failures), now meets it everywhere, with 1.146 at fs_cold and 1.147 at sf_cold the closest.
One figure misses, a stretch row of the specification:

- The stretch delay (6 ns) misses wherever ss_hot's does, at the hot crossings with slow
  pMOS or low supply, up to 6.95 ns at ss_hot_bcs. It is a stretch row and gates nothing.

Bias current
------------

IBIAS comes from outside the macro, so the gm spread is also recorded with IBIAS at 8 and
12 uA, 20 % either side of its nominal 10 uA. ``python3 bench/crossings.py ibias`` writes a
copy of the gm deck for each current into the build folder and runs it at the lock's five
corners and every crossing.

.. section: ibias

``bench/crossings.py ibias`` on 2026-12-25, commit 52103ea with uncommitted changes: the gm bench with IBIAS at
8 and 12 uA at the lock's five corners and every corner of
``bench/crossings.toml``, one run of ``signoff sim`` each, nominal devices, on
the schematic of every block. The limit is the gm spread row's 1.15.

``gm_ib8``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread_ib8
     - gm_min_us
     - gm_max_us
     - vcm_at_min_v
   * - tt
     - 1.07 (met)
     - 289
     - 309.4
     - 2.52
   * - ss_hot
     - 1.113 (met)
     - 227.3
     - 252.9
     - 3
   * - ss_cold
     - 1.133 (met)
     - 299.2
     - 338.9
     - 2.1
   * - ff_cold
     - 1.102 (met)
     - 339.9
     - 374.5
     - 0
   * - ff_hot
     - 1.091 (met)
     - 245.8
     - 268.1
     - 0
   * - ff_hot_lowv
     - 1.084 (met)
     - 243.8
     - 264.2
     - 3
   * - ss_hot_bcs
     - 1.113 (met)
     - 227.3
     - 252.9
     - 3
   * - ss_cold_bcs
     - 1.133 (met)
     - 299.2
     - 338.9
     - 2.1
   * - ff_cold_wcs
     - 1.099 (met)
     - 340.8
     - 374.5
     - 0
   * - ff_hot_wcs
     - 1.088 (met)
     - 246.4
     - 268.1
     - 0
   * - sf_hot
     - 1.138 (met)
     - 230.1
     - 261.8
     - 3
   * - sf_cold
     - 1.134 (met)
     - 319.9
     - 362.8
     - 2.79
   * - fs_hot
     - 1.077 (met)
     - 237.1
     - 255.3
     - 0
   * - fs_cold
     - 1.103 (met)
     - 329
     - 363
     - 0
   * - ss_cold_highv
     - 1.115 (met)
     - 314.4
     - 350.4
     - 2.7

``gm_ib12``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread_ib12
     - gm_min_us
     - gm_max_us
     - vcm_at_min_v
   * - tt
     - 1.105 (met)
     - 363.9
     - 402.2
     - 3.3
   * - ss_hot
     - 1.161 (missed)
     - 281.8
     - 327.3
     - 3
   * - ss_cold
     - 1.144 (met)
     - 379.8
     - 434.4
     - 2.04
   * - ff_cold
     - 1.113 (met)
     - 430.9
     - 479.5
     - 2.76
   * - ff_hot
     - 1.107 (met)
     - 314
     - 347.6
     - 3.6
   * - ff_hot_lowv
     - 1.161 (missed)
     - 295.6
     - 343.1
     - 3
   * - ss_hot_bcs
     - 1.161 (missed)
     - 281.8
     - 327.3
     - 3
   * - ss_cold_bcs
     - 1.144 (met)
     - 379.8
     - 434.4
     - 2.04
   * - ff_cold_wcs
     - 1.113 (met)
     - 430.9
     - 479.5
     - 2.76
   * - ff_hot_wcs
     - 1.107 (met)
     - 314
     - 347.6
     - 3.6
   * - sf_hot
     - 1.194 (missed)
     - 284.7
     - 339.9
     - 3
   * - sf_cold
     - 1.153 (missed)
     - 402.9
     - 464.4
     - 2.73
   * - fs_hot
     - 1.124 (met)
     - 293.9
     - 330.5
     - 3
   * - fs_cold
     - 1.101 (met)
     - 422.6
     - 465.5
     - 0
   * - ss_cold_highv
     - 1.132 (met)
     - 396.8
     - 449.4
     - 2.64

.. section: ibias end

Mismatch
--------

gm spread and delay ratio at tt, and the offset at ss_hot and ff_hot, each over 40 samples.
The locked offset rows stay at tt, 40 samples, in CI.

.. section: mismatch

`make mismatch` on 2026-12-25, commit 303bbd3: 40 fixed-seed mismatch samples a
corner through ``signoff sim``, on the extracted layout of hr_gmeq, hr_inpairs and the schematic of every other block. Sigma is the sample standard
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
     - 1.12
     - 0.0211
     - 1.093 to 1.203
     -  
   * - tt
     - gm
     - gm_min_us
     - 40
     - 317.6
     - 11.3
     - 282.9 to 340.1
     -  
   * - tt
     - gm
     - gm_max_us
     - 40
     - 355.7
     - 12.2
     - 337.5 to 379.7
     -  
   * - tt
     - delay
     - tpd_ratio
     - 40
     - 1.234
     - 0.0452
     - 1.181 to 1.399
     -  
   * - tt
     - delay
     - tpd_ratio_all
     - 40
     - 1.234
     - 0.0452
     - 1.181 to 1.399
     -  
   * - tt
     - delay
     - tpd_max_ns
     - 40
     - 5.385
     - 0.357
     - 5.092 to 7.165
     -  
   * - ss_hot
     - offset
     - vos_lo_mv
     - 40
     - 0.7299
     - 3.04
     - -6.172 to 7.051
     -  
   * - ss_hot
     - offset
     - vos_mid_mv
     - 40
     - 0.5782
     - 3.06
     - -6.337 to 6.881
     -  
   * - ss_hot
     - offset
     - vos_hi_mv
     - 40
     - 0.1504
     - 2.83
     - -9.606 to 4.44
     -  
   * - ff_hot
     - offset
     - vos_lo_mv
     - 40
     - 1.777
     - 3.07
     - -4.495 to 7.905
     -  
   * - ff_hot
     - offset
     - vos_mid_mv
     - 40
     - 1.519
     - 3.05
     - -4.742 to 7.536
     -  
   * - ff_hot
     - offset
     - vos_hi_mv
     - 40
     - -0.01789
     - 2.87
     - -10.6 to 3.755
     -  

.. section: mismatch end

Under mismatch the delay ratio at tt reached 1.399 in one sample of 40, against the
specification's 1.4 on nominal devices, and the longest delay of any sample was 7.2 ns. An
offset of a few mV takes a fair part of a 20 mV overdrive, so the delay rows are only as
robust as the offset. The gm spread exceeds our 1.15 in some samples (up to 1.203), which
the nominal row does not see. The mismatch run is from before the M3 offset change and was
not repeated.
