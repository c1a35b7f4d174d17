Noise and output impedance
==========================

Design
------

VREF is the leg current I0 flowing into R3 + R4, with the squarer's current
entering at the tap. The node is therefore a current source into about
230 kohm, loaded by the 2 pF of the column ADC inputs. Noise at VREF comes
from the leg current, so every source that moves I0 appears at VREF with a
gain near (R3+R4)/R2, about 8.4. The op-amp input pair and its mirror load
set most of it, followed by the beta multiplier's resistor and the PMOS leg
mirrors. Below a few hertz the flicker noise of the op-amp pair and of the
leg mirrors dominates.

The output impedance is R3 + R4 in parallel with the cascoded output leg,
which is far larger, so it is close to R3 + R4 up to the pole that it forms
with the load. With 2 pF that pole lies near 350 kHz. An ADC that takes a
charge Q from VREF moves it by Q over the load capacitance, and the node
then recovers with the time constant of the DC output resistance and that
capacitance.

Running the benches
-------------------

Both benches simulate the whole macro, with the extracted gcr_core and
gcr_squarer and the other blocks as schematics, and ``signoff run`` judges
them at the typical, slow and fast corners. You run one bench at one corner
as follows.

::

   make netlist layout
   signoff sim signoff/gavcurveref.toml noise --corner typical -j 1
   signoff sim signoff/gavcurveref.toml zout --corner typical -j 1

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Does
     - Writes for the datasheet
   * - noise
     - .noise of VREF with every device's share, 0.1 to 10 Hz and 10 Hz to 100 kHz, and the spectrum from 0.1 Hz to 100 kHz
     - noise_spectrum.raw (frequency and onoise_spectrum in V/sqrt(Hz))
   * - zout
     - a test current into VREF, stepped by 10 nA either way for the DC resistance and swept in AC from 1 Hz to 10 MHz
     - zout.raw (frequency and the complex v(vref) for 1 A, so that its magnitude is the impedance in ohm)

Each bench prints VREF at its operating point and no figure when the core
has not started. The noise post integrates the spectrum over each band and
holds the result within 2% of the band run's own total, and it fails when
no rppd resistor makes thermal noise. The impedances include the 2 pF load
of the testbench, which sets them above 100 kHz.

The noise figures are estimates from .noise. The deck sets ``.option
sparse`` because the KLU solver gives wrong noise results.

Results
-------

The figures below come from ``signoff sim signoff/gavcurveref.toml BENCH
--corner NAME -j 1`` with the extracted gcr_core and gcr_squarer. The noise
runs use the corner's own supply (3.3, 3.0 and 3.6 V).

.. list-table:: Integrated noise at VREF (uV rms)
   :header-rows: 1

   * - Band
     - Limit
     - Typical
     - Slow
     - Fast
   * - 0.1 to 10 Hz
     - 40
     - 52.9
     - 49.8
     - 57.4
   * - 10 Hz to 100 kHz
     - 150
     - 478.6
     - 451.5
     - 512.0

Both noise rows are missed at every corner. The density has a white floor
near 1.19 uV/sqrt(Hz) from 1 to 10 kHz at typical and rises to
1.9 uV/sqrt(Hz) at 100 kHz, near the loop's unity-gain frequency. To reach
150 uV rms over the wide band, the floor must fall below about
0.47 uV/sqrt(Hz).

.. list-table:: Leading devices at typical (uV rms at VREF)
   :header-rows: 1

   * - Band
     - Device
     - Share
   * - 0.1 to 10 Hz
     - xopamp.xm1, xopamp.xm2 (input pair)
     - 24.1 each
   * - 0.1 to 10 Hz
     - xcore.x71, x238, x241, x416 (MB fingers)
     - 14.1 each
   * - 10 Hz to 100 kHz
     - xopamp.xm1
     - 181.8
   * - 10 Hz to 100 kHz
     - xopamp.xm6 (mirror load)
     - 175.7
   * - 10 Hz to 100 kHz
     - xbias.xr1 (beta multiplier resistor)
     - 175.5
   * - 10 Hz to 100 kHz
     - xopamp.xm2
     - 170.9
   * - 10 Hz to 100 kHz
     - xopamp.xm5 (mirror load)
     - 163.2

The names are those of the simulated netlists. In the extracted gcr_core,
x71, x238, x241 and x416 are the four fingers of MB, and x36, x122, x194 and
x362 those of MO. The same devices lead at slow and fast, where the mirror
load M5 and M6 enters the top five of the low band at fast.

.. list-table:: Output impedance at VREF with the 2 pF load (kohm)
   :header-rows: 1

   * - Point
     - Typical
     - Slow
     - Fast
   * - DC
     - 229.8
     - 250.8
     - 209.3
   * - 100 Hz
     - 229.8
     - 250.8
     - 209.3
   * - 10 kHz
     - 229.6
     - 250.5
     - 209.2
   * - 100 kHz
     - 213.0
     - 229.8
     - 196.0
   * - 1 MHz
     - 62.2
     - 62.6
     - 61.7

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Source of the limit
   * - noise_0p1_10hz
     - noise.noise_0p1_10hz_uv
     - at most 40 uV
     - the plan's noise target for 0.1 to 10 Hz
   * - noise_10hz_100khz
     - noise.noise_10hz_100khz_uv
     - at most 150 uV
     - the plan's noise target for 10 Hz to 100 kHz
   * - zout_dc
     - zout.zout_dc_kohm
     - at most 1887 kohm
     - the wake row, since the output pole alone must settle to 0.5% in 20 us into 2 pF

The plan gives no limit for the output impedance. The zout_dc row bounds
it by the time constant that the specification's wake row allows,
20 us / ln(200) = 3.78 us into 2 pF, so it is a loose bound that only a
gross fault in R3 + R4 or in the output leg would break.

Device shares
-------------

ngspice prints each device's integrated noise beside the shares of its
sources. For the kit's compiled models (sg13_hv MOS and rppd) the device
line does not equal the sum of its sources, while the sources add up to the
total exactly. The post therefore adds the squares of each device's
sources, groups the kit's inner devices under their cell instance, and
fails when the shares do not make up the total within 1%.

Planted fault
-------------

The fault opamp_pair_width draws the op-amp input transistor M2 30 um wide
against 32 um for M1. The op-amp block bench opamp_offset at typical with
no mismatch gives an input offset of +9.56 mV with the fault, against
-0.04 mV without it. In the whole macro, vref_temp at typical moves VREF at
27 C from 1.1877 V to 1.0757 V (-112 mV), so vref_typical_held, vref_27c and
tc_box fail. signoff's fault run judges vref_typical_held.
