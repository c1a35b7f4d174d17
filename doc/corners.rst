Corners and crossings
=====================

The specification binds its rows at three corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, with resistors, capacitors and bipolars at wcs) and fast (ff, 3.6 V, 85 C, at bcs). Before those corners count as closed, each block's shortest bench runs once at the crossings that the specification's ranges allow. The crossings are corners of signoff/blocks.toml, and ``make crossings`` runs opamp_ac, squarer_temp, pdshift_toggle, vref_temp and power_up at all of them. ``signoff run signoff/blocks.toml``, which CI calls, runs the same rows with startup_kick and squarer_headroom at every corner too.

Crossings
---------

VDDD is 1.08 V at every crossing, because the level shifter is weakest there. Where a crossing names no passive or bipolar corner, those are typical.

======================= ======= ====== ====== ========= =========
Crossing                Process VDDA   Temp   Passives  Bipolars
======================= ======= ====== ====== ========= =========
ff_3v0_hot              ff      3.0 V  85 C   bcs       bcs
sf_3v0_cold             sf      3.0 V  -20 C  typical   typical
sf_3v6_hot              sf      3.6 V  85 C   typical   typical
fs_3v0_cold             fs      3.0 V  -20 C  typical   typical
fs_3v6_hot              fs      3.6 V  85 C   typical   typical
ss_rwcs_hbcs            ss      3.0 V  -20 C  wcs       bcs
ss_rbcs_hwcs            ss      3.0 V  -20 C  bcs       wcs
ff_rwcs_hbcs            ff      3.6 V  85 C   wcs       bcs
ff_rbcs_hwcs            ff      3.6 V  85 C   bcs       wcs
fs_3v6_cold_rwcs_hbcs   fs      3.6 V  -20 C  wcs       bcs
ss_3v6_cold             ss      3.6 V  -20 C  wcs       wcs
sf_3v6_cold             sf      3.6 V  -20 C  typical   typical
======================= ======= ====== ====== ========= =========

fs_3v6_cold_rwcs_hbcs is the case where power_up of the first circuit stopped with 'timestep too small'. ss_3v6_cold and sf_3v6_cold are the level shifter's strongest latch (plan review finding 8) and the cold stress corner.

Box TC and VREF at every corner
-------------------------------

vref_temp sweeps -20 to 85 C at each corner's supply, so a crossing's own temperature does not enter it, and sf_3v6_cold gives the same figures as sf_3v6_hot. The figures below are from the schematic, in the ``signoff run signoff/blocks.toml`` that .ci/run made on a clean clone of commit 94daf39 (rows crossing_vref_27c and crossing_tc_box). The specification binds the box TC at typical only, so crossing_tc_box is a stretch row at 15 ppm/C that gates nothing.

===================== ========== ========== ==========
Corner                VREF 27 C  TC ppm/C   power_up  
===================== ========== ========== ==========
typical               1.1873 V   2.54       1.1873 V
slow                  1.1930 V   11.29      1.1923 V
fast                  1.1838 V   11.14      1.1829 V
ff_3v0_hot            1.1838 V   11.14      1.1829 V
sf_3v0_cold           1.1872 V   2.57       1.1873 V
sf_3v6_hot            1.1873 V   2.57       1.1870 V
fs_3v0_cold           1.1873 V   2.50       1.1874 V
fs_3v6_hot            1.1873 V   2.49       1.1871 V
ss_rwcs_hbcs          1.1776 V   28.21      1.1791 V
ss_rbcs_hwcs          1.1989 V   27.24      1.1973 V
ff_rwcs_hbcs          1.1779 V   27.29      1.1759 V
ff_rbcs_hwcs          1.1992 V   28.06      1.2010 V
fs_3v6_cold_rwcs_hbcs 1.1778 V   27.62      1.1793 V
ss_3v6_cold           1.1930 V   11.30      1.1923 V
sf_3v6_cold           1.1873 V   2.57       1.1873 V
===================== ========== ========== ==========

The MOS corners hardly move the TC. sf and fs give 2.49 to 2.57 ppm/C against 2.54 ppm/C at typical, because the op-amp holds nodes A and B equal whatever its devices are, and the legs and the squarer set ratios rather than levels. The bipolar and resistor corners set the spread. The first-order balance of R1 against R2 cancels the slope of VBE/R1 with that of IPTAT, and it is set for typical bipolars and resistors. A bipolar corner moves VBE and its slope, and a resistor corner moves the rppd temperature coefficient that VREF follows, so each leaves a linear slope. When both move together, as at slow and fast, they partly cancel, which leaves 11.3 and 11.1 ppm/C. When they move against each other they add, which gives 27.2 to 28.2 ppm/C. An untrimmed part at such a crossing stays inside the specification's VREF window, but its TC is set by the slope, which a later trim of R3+R4 does not remove.

Block benches at the crossings
------------------------------

Each block's shortest bench passed at every corner in the same run. opamp_ac gives the op-amp's open-loop gain at 100 Hz into its real leg load and its estimated phase margin, squarer_temp the exponent of Isq against absolute temperature and K_eff at 27 C, pdshift_toggle the pull-down to latch ratio of the level shifter, and startup_kick and pdshift_toggle whether the start-up releases and the enables reach their levels. squarer_headroom gives at least 0.104 V of saturation margin, at sf_3v6_cold, in the same signoff run after a nodeset was added to it (see below).

===================== =========== ========== ============ ========== ========== =============
Corner                Op-amp gain Op-amp PM  Isq exponent K_eff      Pull ratio Start, levels
===================== =========== ========== ============ ========== ========== =============
typical               70.0 dB     111.0 deg  1.915        1.243      82.0       yes
slow                  67.2 dB     113.0 deg  1.916        1.236      43.7       yes
fast                  72.9 dB     106.3 deg  1.912        1.250      120.0      yes
ff_3v0_hot            72.6 dB     105.3 deg  1.913        1.249      86.6       yes
sf_3v0_cold           69.6 dB     112.5 deg  1.916        1.239      46.7       yes
sf_3v6_hot            70.4 dB     109.2 deg  1.915        1.240      40.5       yes
fs_3v0_cold           69.6 dB     112.0 deg  1.914        1.245      71.4       yes
fs_3v6_hot            70.3 dB     108.8 deg  1.913        1.246      58.0       yes
ss_rwcs_hbcs          67.2 dB     113.0 deg  1.916        1.236      43.7       yes
ss_rbcs_hwcs          72.0 dB     108.1 deg  1.916        1.236      43.7       yes
ff_rwcs_hbcs          68.1 dB     111.8 deg  1.912        1.250      60.3       yes
ff_rbcs_hwcs          72.9 dB     106.3 deg  1.912        1.250      60.3       yes
fs_3v6_cold_rwcs_hbcs 67.6 dB     115.2 deg  1.913        1.246      49.1       yes
ss_3v6_cold           67.5 dB     114.4 deg  1.915        1.237      30.0       yes
sf_3v6_cold           69.9 dB     113.7 deg  1.915        1.240      32.6       yes
===================== =========== ========== ============ ========== ========== =============

In the first whole run of signoff/blocks.toml, squarer_headroom found no operating point at slow, with the search stalled in gmin stepping, while psrr of the same macro at the same corner found one. The bench now sets nodesets on VREF, nodes A and B and the leg gates, which start the search near the running state.
