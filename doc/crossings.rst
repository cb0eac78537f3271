Crossings and mismatch
======================

The lock's five corners are not every case that the specification's ranges allow. Before the
corners count as closed, each block's shortest bench runs once at the crossings below, outside
CI, and a short mismatch run records how the spread of the main figures moves. The sections
below the headings are written by ``bench/crossings.py`` from ``make crossings`` and
``make mismatch``, each naming its run.

Crossings
---------

The corners are in ``bench/crossings.toml``. Each block is covered by its shortest bench:

- ``gm`` for hr_inpairs with hr_gmeq, loaded by hr_fcgain's fold nodes
- ``loop`` for the equalizer's follower loop
- ``delay`` for the fold, the output path, hr_bias and the input gates
- ``enable`` for hr_lvlup and the start-up of every bias

.. section: crossings

Not run yet.

.. section: crossings end

Mismatch
--------

gm spread and delay ratio at tt, and the offset at ss_hot and ff_hot, each over 40 samples.
The locked offset rows stay at tt, 40 samples, in CI.

.. section: mismatch

`make mismatch` on 2026-12-25, commit b0f4116: 40 fixed-seed mismatch samples a
corner through ``signoff sim``. Sigma is the sample standard deviation.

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
