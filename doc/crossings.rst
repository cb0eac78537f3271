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

`make crossings` on 2026-12-25, commit 1060a13: each bench at each corner of
``bench/crossings.toml`` as one run of ``signoff sim``, nominal devices, on
the extracted layout of hr_gmeq, hr_inpairs and the schematic of every other block. A status is signoff's own verdict on the row, and signoff words it
"on the schematic" whenever any block of the run is a schematic.

``gm``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_spread
     - gm_min_us
     - in_hi_ua
   * - ff_hot_lowv
     - 1.092 (met)
     - 273.2
     - 58.8
   * - ss_hot_bcs
     - 1.098 (met)
     - 256.5
     - 56.06
   * - ss_cold_bcs
     - 1.139 (met)
     - 340.6
     - 54.59
   * - ff_cold_wcs
     - 1.125 (met)
     - 381.3
     - 61.87
   * - ff_hot_wcs
     - 1.077 (met)
     - 286
     - 61.92
   * - sf_hot
     - 1.119 (met)
     - 259.5
     - 56.21
   * - sf_cold
     - 1.147 (met)
     - 362.5
     - 58.7
   * - fs_hot
     - 1.092 (met)
     - 266.2
     - 58.56
   * - fs_cold
     - 1.146 (met)
     - 363.2
     - 61.4
   * - ss_cold_highv
     - 1.127 (met)
     - 356.6
     - 58.37

``loop``

.. list-table::
   :header-rows: 1

   * - Corner
     - equalizer_stability
   * - ff_hot_lowv
     - 59.85 deg (met)
   * - ss_hot_bcs
     - 60.87 deg (met)
   * - ss_cold_bcs
     - 59.41 deg (met)
   * - ff_cold_wcs
     - 60.57 deg (met)
   * - ff_hot_wcs
     - 60.25 deg (met)
   * - sf_hot
     - 59.73 deg (met)
   * - sf_cold
     - 59.77 deg (met)
   * - fs_hot
     - 60.16 deg (met)
   * - fs_cold
     - 60.7 deg (met)
   * - ss_cold_highv
     - 59.91 deg (met)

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
     - 5.407 ns (met)
     - 5.433 ns (met)
     - 6.215 ns (met)
     - 1.149 (met)
     - 6.215 ns (missed)
     - 1.149 (met)
     - 6.215
   * - ss_hot_bcs
     - 6.009 ns (met)
     - 6.107 ns (met)
     - 6.945 ns (met)
     - 1.156 (met)
     - 6.945 ns (missed)
     - 1.156 (met)
     - 6.945
   * - ss_cold_bcs
     - 4.421 ns (met)
     - 4.479 ns (met)
     - 5.228 ns (met)
     - 1.191 (met)
     - 5.228 ns (met)
     - 1.191 (met)
     - 5.228
   * - ff_cold_wcs
     - 3.627 ns (met)
     - 3.631 ns (met)
     - 4.388 ns (met)
     - 1.21 (met)
     - 4.388 ns (met)
     - 1.21 (met)
     - 4.388
   * - ff_hot_wcs
     - 5.075 ns (met)
     - 5.082 ns (met)
     - 5.917 ns (met)
     - 1.166 (met)
     - 5.917 ns (met)
     - 1.166 (met)
     - 5.917
   * - sf_hot
     - 5.733 ns (met)
     - 5.776 ns (met)
     - 6.578 ns (met)
     - 1.147 (met)
     - 6.578 ns (missed)
     - 1.147 (met)
     - 6.578
   * - sf_cold
     - 3.871 ns (met)
     - 3.879 ns (met)
     - 4.642 ns (met)
     - 1.205 (met)
     - 4.642 ns (met)
     - 1.205 (met)
     - 4.642
   * - fs_hot
     - 5.625 ns (met)
     - 5.684 ns (met)
     - 6.525 ns (met)
     - 1.16 (met)
     - 6.525 ns (missed)
     - 1.16 (met)
     - 6.525
   * - fs_cold
     - 3.813 ns (met)
     - 3.823 ns (met)
     - 4.601 ns (met)
     - 1.207 (met)
     - 4.601 ns (met)
     - 1.207 (met)
     - 4.601
   * - ss_cold_highv
     - 4.157 ns (met)
     - 4.172 ns (met)
     - 4.952 ns (met)
     - 1.193 (met)
     - 4.952 ns (met)
     - 1.193 (met)
     - 4.952

``enable``

.. list-table::
   :header-rows: 1

   * - Corner
     - enable_time
   * - ff_hot_lowv
     - 223.6 ns (met)
   * - ss_hot_bcs
     - 239.2 ns (met)
   * - ss_cold_bcs
     - 224.7 ns (met)
   * - ff_cold_wcs
     - 211.8 ns (met)
   * - ff_hot_wcs
     - 226.9 ns (met)
   * - sf_hot
     - 231.3 ns (met)
   * - sf_cold
     - 216.9 ns (met)
   * - fs_hot
     - 231.2 ns (met)
   * - fs_cold
     - 219.2 ns (met)
   * - ss_cold_highv
     - 228.1 ns (met)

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
