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

Not run yet.

.. section: mismatch end
