Noise and output impedance
==========================

Design
------

VREF is the leg current I0 and the squarer's current flowing down the output
branch, taken at the trim code's tap through the pass-device tree. The node is
therefore a current source into about 230 kohm, loaded by the 2 pF of the column
ADC inputs. Noise at VREF comes
from the leg current. A voltage between the core's nodes A and B moves I0 by
that voltage over the difference of the two nodes' impedances, so the
op-amp's input noise appears at VREF about eleven times larger. The op-amp's
weak-inversion input pair and its mirror load set most of the white noise,
followed by the core's PMOS leg mirrors, R2 and the bipolars. Below a few
hertz the flicker noise of the leg mirrors, leg B above all, and of the
op-amp pair dominates.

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

The figures below come from ``signoff run signoff/gavcurveref.toml`` of
commit 1df62f0 with the extracted gcr_core and gcr_squarer. The noise runs
use the corner's own supply (3.3, 3.0 and 3.6 V).

.. list-table:: Integrated noise at VREF (uV rms)
   :header-rows: 1

   * - Band
     - Limit
     - Typical
     - Slow
     - Fast
   * - 0.1 to 10 Hz
     - 40
     - 41.3
     - 40.8
     - 42.0
   * - 10 Hz to 100 kHz
     - 150
     - 164.9
     - 156.0
     - 174.8

Both noise rows are still missed at every corner, by 2 to 5% in the low band
and 4 to 17% in the wide band. The op-amp's redesign took them down from 52.9
and 478.6 uV at typical. doc/failures.rst lists the attempts since.

.. list-table:: Leading devices at typical (uV rms at VREF)
   :header-rows: 1

   * - Band
     - Device
     - Share
   * - 0.1 to 10 Hz
     - xcore.x71, x238, x241, x416 (MB fingers)
     - 14.1 each
   * - 0.1 to 10 Hz
     - xopamp.xm1, xopamp.xm2 (input pair)
     - 12.3 each
   * - 0.1 to 10 Hz
     - xcore.x36, x122, x194, x362 (MO fingers)
     - 8.4 each
   * - 10 Hz to 100 kHz
     - xopamp.xm1, xopamp.xm2 (input pair)
     - 60.0 and 59.6
   * - 10 Hz to 100 kHz
     - xopamp.xm5, xopamp.xm6 (mirror load)
     - 39.3 and 39.4
   * - 10 Hz to 100 kHz
     - xcore.x71, x238, x241, x416 (MB fingers)
     - 36.5 each

The names are those of the simulated netlists. In the extracted gcr_core,
x71, x238, x241 and x416 are the four fingers of MB, and x36, x122, x194 and
x362 those of MO. The same devices lead at slow and fast.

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
     - 213.8
     - 230.7
     - 196.7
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
