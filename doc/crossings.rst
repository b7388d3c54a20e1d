Crossed corners
===============

The locked corners (tt, ss_hot, ss_cold, ff_cold) tie slow silicon to low supply and fast silicon
to the cold and high supply, and move resistors, capacitors and HBTs with the MOS process. The
crossings below take the other combinations that the specification's ranges allow. Each block's
own bench ran once at each crossing, outside CI, with vecgen and modulator extracted from their
layouts, and stress ran at the two crossings that can raise a collector-emitter voltage.

.. list-table:: Crossings (bench/crossings.toml)
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBTs
   * - ss_cold_high
     - ss
     - 2.625 V, 1.26 V
     - -40 C
     - wcs, wcs, wcs
   * - ff_hot_low
     - ff
     - 2.375 V, 1.14 V
     - 105 C
     - bcs, bcs, bcs
   * - ff_hot_high
     - ff
     - 2.625 V, 1.26 V
     - 105 C
     - bcs, bcs, bcs
   * - ss_hot_bcs
     - ss
     - 2.375 V, 1.14 V
     - 105 C
     - bcs, bcs, wcs
   * - ss_cold_bcs
     - ss
     - 2.375 V, 1.14 V
     - -40 C
     - bcs, bcs, wcs
   * - ff_cold_wcs
     - ff
     - 2.625 V, 1.26 V
     - -40 C
     - wcs, wcs, bcs

Results
-------

The figures come from ``make crossings`` (``signoff sim bench/crossings.toml``), run on
2026-12-21 on the design of commit deed931, with the channel enable and the lna's sixth pass in. A VCE figure is held to the 1.5 V limit of the specification and to
the 0.6 V floor of the level plan, an lv figure to 1.32 V, and a block figure to the locked row
it feeds (S11 at most -10 dB, range step 6 to 10 dB, phase margin at least 45 deg) or to the plan
(vector angle 100 +- 15 deg). The worst crossing of each figure is named.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 10 20

   * - Bench
     - Figure
     - Worst value, crossing
     - Met
     - Fix
   * - lna_ac
     - S11, both ranges
     - -12.4 dB, ff_cold_wcs
     - yes
     -
   * - lna_ac
     - range step
     - 9.53 dB, ff_hot_low (7.56 dB at ss_cold_high)
     - yes, 0.47 dB under the ceiling
     -
   * - lna_ac
     - noise figure (lna alone)
     - 4.47 dB, ss_hot_bcs
     - yes
     -
   * - lna_ac
     - largest VCE, references off
     - 1.42 V, ff_cold_wcs
     - yes
     -
   * - vecgen_ac
     - vector angle
     - 93.0 to 99.9 deg
     - yes
     -
   * - vecgen_ac
     - I/Q ratio
     - +1.90 dB, ss_cold_high
     - yes (no row, plan 1 dB)
     - open, see the design notes on the drawn vecgen
   * - vecgen_ac
     - least VCE in operation, largest with the references off
     - 0.69 V (ss_hot_bcs), 1.46 V (ff_hot_low and ff_hot_high)
     - yes
     -
   * - modulator_ac
     - full-scale gain, extracted
     - 4.71 dB, ss_hot_bcs
     - yes (row at least 4 dB)
     -
   * - modulator_ac
     - VCE at codes 31/31 and 0/0, references off
     - 0.69 to 1.27 V
     - yes
     -
   * - modulator_ac
     - largest VCE with EN low
     - 1.39 V, ss_cold_high and ff_hot_high
     - yes
     -
   * - outbuf_ac
     - VCE in operation, references off
     - 0.70 V (ss_hot_bcs), 1.43 V (ff_hot_low and ff_hot_high)
     - yes
     - cascode gate and bleed, see below
   * - dac5_dc
     - full scale, compliance loss from 0.45 to 0.3 V
     - 1.53 to 2.56 mA, 5.3 % (ff_cold_wcs)
     - yes
     -
   * - bias_dc
     - unit mirror error against its design value
     - +6.1 %, ff_cold_wcs
     - yes
     -
   * - bias_loop
     - phase margin
     - 78.0 deg, ff_hot_low and ff_hot_high
     - yes
     -
   * - stress
     - largest HBT VCE, power-up and operation
     - 1.40 V (ss_cold_high), 1.30 V (ff_hot_low), with EN low for 2 us and both of its edges in each
       run
     - yes
     -
   * - stress
     - least HBT VCE in operation and under the tones
     - 0.61 V, vecgen A3 on the low-range tone, ff_hot_low
     - yes, 10 mV over the floor
     -
   * - stress
     - largest lv terminal voltage
     - 1.28 V, ss_cold_high
     - yes
     - input resistors, see below

The stress runs at ff_hot_low stopped at the code step with a timestep too small and were
repeated by the bench with reltol=1e-4, as it does at any corner.

The lna's low-range share, centred at ss_hot for the range step under mismatch, raised the step
at fast and hot silicon: 9.53 dB at ff_hot_low on lna_ac, against 8.76 dB before, 0.47 dB under
the 10 dB ceiling of the range-step row. No locked corner is there; ff_cold reads 9.16 dB on the
whole channel.

What failed at the crossings
----------------------------

Two cases failed on the way and were mended, and both are kept as rows of
``signoff/tamebeam.toml``:

- At ff, 105 C and 2.625 V the outbuf current mirror reached 1.496 V while the references started
  (stress), 4 mV under the limit. Its cascode gate went from 0.875 to 0.86 of VCC and its bleed
  from about 0.15 to 0.3 mA, and outbuf_ac now reads 1.44 V there with the references off. The
  rows vce_fast_hot and lv_voltage_fast_hot run stress at that crossing (ff_cold at 105 C).
- The DAC's and the range inverter's lv devices read 1.313 V at ff_cold on the code step. Part of
  it was trapezoidal ringing in the bench, and part a real Miller kick of up to 70 mV from the
  standard-cell buffer's fast edge, which the bench now drives through. RANGE, the DAC bits and
  the polarity inputs enter through 20 kOhm, and the figure is now 1.27 V at ff_cold and at the
  crossing.

Toggling the polarity bits, which stress did not do before, also found the modulator's level
shifter at 2.3 V during a polarity change at every corner; that fix is in the design notes. No
block stopped working at a crossing.
