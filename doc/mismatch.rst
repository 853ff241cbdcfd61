.. ---------------------------------------------------------------------------
.. mismatch.rst   seeded mismatch runs of the matched blocks
.. ---------------------------------------------------------------------------

Mismatch
========

The figures in this section are design runs outside CI on the schematic,
with the kit's mismatch model sections for MOS devices, resistors and MIM
capacitors at the corner named. Each run has 30 samples, seeds 1 to 30, one
seed a sample, and one nominal sample on the corner's plain models. The
core ran as its schematic (cells/pa_core.spice with the drawn finger
counts), not as its extracted netlist, and no figure here signs anything
off. ``python3 sweep/design_runs/mismatch.py`` makes every run
below on one copy of the cells and writes ``doc/mismatch.csv``, a generated
file that holds each figure's nominal value, mean, sigma, minimum and
maximum. The comparator's own offset is the sign-off's offset row and is not
repeated here.

The corners are those of the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow
     - slow MOS, worst-case passives
     - 1.08 V
     - 85 C
   * - fast
     - fast MOS, best-case passives
     - 1.32 V
     - -20 C

1. Track-and-hold pair
----------------------

The pair and the comparator sit in the offset bench's circuit, with det
driven at 0.64 vdd through the bench's RC copy of the detector's output
filter. Both holds track det together from
5 ns and hold at 15 ns, as in the trim, and the offset is the present hold
minus the best hold, averaged from 40 ns to 48 ns, before the strobe.

The following table gives the offset between the two holds for the same det
voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mV)
     - Mean (mV)
     - Sigma (mV)
     - Largest magnitude (mV)
   * - tt
     - 0.000
     - -0.019
     - 0.066
     - 0.137
   * - slow
     - 0.000
     - -0.017
     - 0.048
     - 0.099

The pair adds about 2 % of the comparator's offset sigma, so the model can
leave it out of the comparison's offset.

2. Detector
-----------

The circuit has one detector, so its offset is taken as the spread of det
over the samples at a fixed source amplitude. The detector bench drives
rf_out from a 50 ohm source into a 50 ohm load at the bench's low level and
loads det with one hold and comparator input. det is its average over 15 ns
just before the 0.1 dB step, and the slope is the change in det over the
change in the port's peak across that step.

The following table gives det, its slope and the port's peak amplitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Nominal
     - Mean
     - Sigma
     - Range
   * - tt
     - det (mV)
     - 768.8
     - 769.7
     - 4.77
     - 759.7 to 780.7
   * - tt
     - Slope (V/V)
     - 0.935
     - 0.926
     - 0.014
     - 0.902 to 0.960
   * - tt
     - rf_out peak (mV)
     - 1095.4
     - 1095.5
     - 0.14
     - 1095.3 to 1095.8
   * - slow
     - det (mV)
     - 599.7
     - 600.5
     - 3.91
     - 593.0 to 610.5
   * - slow
     - Slope (V/V)
     - 0.859
     - 0.857
     - 0.0072
     - 0.837 to 0.868
   * - slow
     - rf_out peak (mV)
     - 888.3
     - 888.3
     - 0.10
     - 888.2 to 888.5

The port's amplitude moves by under 0.15 mV between samples, so the spread of
det is the detector's own. The model takes it as an offset of 4.8 mV sigma at
tt and 3.9 mV at slow referred to det, and a gain spread of 1.5 % and 0.8 %.
Both holds read the same detector, so its offset drops out of a comparison,
while its gain scales the det step between two codes.

3. Bank tuning
--------------

The tank bench rings the off drain with one switch on and takes the peak of
its impedance. Its grid of 5 MHz steps hides the mismatch spread, so each
code gets a second sweep of 0.1 MHz steps around the grid's peak, and every
code from 0 to 15 is run. The step is the fall in ring frequency from the
code above. Sigmas under 0.1 MHz are at the sweep's resolution.

The following table gives the ring frequency and the step at tt.

.. csv-table::
   :header: "Code", "Ring, nominal (MHz)", "Ring, mean (MHz)", "Ring, sigma (MHz)", "Step, nominal (MHz)", "Step, mean (MHz)", "Step, sigma (MHz)", "Smallest step (MHz)"

    0, 2264.8, 2264.8, 0.33, , , ,
    1, 2234.9, 2235.0, 0.34, 29.9, 29.82, 0.08, 29.6
    2, 2200.2, 2200.3, 0.33, 34.7, 34.73, 0.16, 34.4
    3, 2172.4, 2172.5, 0.35, 27.8, 27.79, 0.07, 27.6
    4, 2134.8, 2134.9, 0.46, 37.6, 37.60, 0.43, 36.7
    5, 2109.1, 2109.2, 0.46, 25.7, 25.71, 0.07, 25.5
    6, 2079.2, 2079.3, 0.43, 29.9, 29.87, 0.13, 29.6
    7, 2055.2, 2055.3, 0.44, 24.0, 24.02, 0.07, 23.9
    8, 2016.2, 2016.3, 0.47, 39.0, 38.92, 0.53, 37.8
    9, 1994.2, 1994.3, 0.48, 22.0, 22.09, 0.06, 22.0
   10, 1968.5, 1968.6, 0.45, 25.7, 25.66, 0.12, 25.4
   11, 1947.8, 1947.9, 0.44, 20.7, 20.73, 0.06, 20.6
   12, 1919.9, 1920.0, 0.50, 27.9, 27.89, 0.30, 27.2
   13, 1900.5, 1900.6, 0.48, 19.4, 19.38, 0.08, 19.2
   14, 1878.0, 1878.1, 0.46, 22.5, 22.54, 0.09, 22.4
   15, 1859.7, 1859.8, 0.45, 18.3, 18.28, 0.06, 18.2

The smallest step in any sample is 18.2 MHz against a largest step sigma of
0.53 MHz, so mismatch does not reorder the codes. The steps are uneven by
design, from 18.3 MHz to 39.0 MHz, and those that turn on a higher bit (3 to
4, 7 to 8, 11 to 12) carry the largest spread.

4. Switch pair and second harmonic
----------------------------------

Imbalance between the two halves of the driver, core and bank adds a second
harmonic at the load to the nominal one, in a phase that varies from sample
to sample. The deck is that of ``sweep/design_runs/signal_path.py`` at code 0,
the code the search settles on at every corner, with h2 taken from the load
current over the last 40 periods of 150 ns. It holds the driver, core, bias,
chokes, balun and load, without the detector and calibration path, so its
nominal h2 differs from that of the whole amplifier.

The following table gives h2 and Pout at the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Nominal
     - Mean
     - Sigma
     - Worst
     - Samples above -35 dBc
   * - tt
     - h2 (dBc)
     - -36.9
     - -35.1
     - 3.3
     - -27.6
     - 15 of 30
   * - tt
     - Pout (dBm)
     - 11.20
     - 11.19
     - 0.06
     - 11.10
     -
   * - fast
     - h2 (dBc)
     - -33.8
     - -35.0
     - 4.9
     - -25.9
     - 19 of 30
   * - fast
     - Pout (dBm)
     - 12.42
     - 12.41
     - 0.07
     - 12.30
     -

The spread of h2 is wide, from -45.8 dBc to -27.6 dBc at tt and from
-44.8 dBc to -25.9 dBc at fast, and about half the samples miss the -35 dBc
stretch row at both corners. The kit's models give every device a length and
width spread that does not scale with its area, 2 nm sigma in length on an
lv device and 3 nm on an hv device, so the 384 um switches draw a 1.5 %
length spread each. Pout moves by under 0.1 dB sigma.

5. Not run
----------

- The track-and-hold pair and the detector at fast and slow_cold.
- The bank's ring frequency at slow, fast and slow_cold.
- h2 at slow and slow_cold, and at codes other than 0.
- h2 on the whole amplifier with its calibration path, as the sign-off
  benches run it.
- Any extracted netlist.
- Noise. The detector's and comparator's noise come from ``.noise``
  elsewhere.
