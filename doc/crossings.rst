.. ----------------------------------------------------------------------------
   crossings.rst    Corner crossings run outside CI
   ----------------------------------------------------------------------------

=======================
Wealdo corner crossings
=======================

The crossings of the specification's ranges that the five sign-off corners
miss are run once outside CI, each block's shortest bench at each
crossing, with the command in the last column and the core extracted.
The crossings are slow process with bcs passives (slow_bcs), fast with wcs
(fast_wcs), fast and hot at 2.2 V (fast_hot_low), slow and cold at 3.6 V
(slow_cold_high), and typical process at -40 and 105 C (typical_cold,
typical_hot); crossings/crossings.toml defines them. The loop and startup
runs are of this revision, with Cd at 25 pF (design notes, on start-up
under load), startup at no load and 10 mA. The inner_loop, load_step and
system runs are of the amplifier with the replica of the design notes (on
the doublet's return replica without the load's share), before the
supply-edge driver and the smaller Cd. The psrr and slow_ramp runs are of
earlier revisions, before the driver's exclusive halves and the short
stage 1 output, and the bias, testload and window runs of an earlier one
still; they were not rerun. line_step has not been run at the crossings.

The table below gives each run, its worst point and its result.


.. list-table::
   :header-rows: 1
   :widths: 10 14 40 18 18

   * - Bench
     - Crossing
     - Figures (worst point)
     - Result
     - Command
   * - psrr
     - slow_bcs
     - rejection at 1 kHz 60.8 dB (cload 5e-11 iload 0.0 vdd 2.2), at 100 kHz
       and 10 mA 28.1 dB (cload 2e-10 iload 0.01 vdd 2.2)
     - met at all 8 points
     - ``signoff sim crossings/crossings.toml psrr --corner slow_bcs``
   * - psrr
     - fast_wcs
     - rejection at 1 kHz 57.6 dB (cload 2e-10 iload 0.0 vdd 3.6), at 100 kHz
       and 10 mA 25.2 dB (cload 2e-10 iload 0.01 vdd 2.2)
     - met at all 8 points
     - ``signoff sim crossings/crossings.toml psrr --corner fast_wcs``
   * - psrr
     - fast_hot_low
     - rejection at 1 kHz 60.2 dB (cload 2e-10 iload 0.0 vdd 3.6), at 100 kHz
       and 10 mA 25.1 dB (cload 2e-10 iload 0.01 vdd 2.2)
     - met at all 8 points
     - ``signoff sim crossings/crossings.toml psrr --corner fast_hot_low``
   * - psrr
     - slow_cold_high
     - rejection at 1 kHz 58.2 dB (cload 2e-10 iload 0.0 vdd 2.2), at 100 kHz
       and 10 mA 28.5 dB (cload 2e-10 iload 0.01 vdd 2.2)
     - met at all 8 points
     - ``signoff sim crossings/crossings.toml psrr --corner slow_cold_high``
   * - loop
     - slow_bcs
     - phase margin 55.2 degrees (cload 2e-10 iload 0.0 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner slow_bcs``
   * - loop
     - fast_wcs
     - phase margin 51.3 degrees (cload 2e-10 iload 0.0 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner fast_wcs``
   * - loop
     - fast_hot_low
     - phase margin 51.6 degrees (cload 2e-10 iload 0.0 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner fast_hot_low``
   * - loop
     - slow_cold_high
     - phase margin 54.7 degrees (cload 2e-10 iload 0.01 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner slow_cold_high``
   * - loop
     - typical_cold
     - phase margin 54.6 degrees (cload 2e-10 iload 0.0 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner typical_cold``
   * - loop
     - typical_hot
     - phase margin 51.6 degrees (cload 2e-10 iload 0.0 vdd 3.6), no -180 degree crossing below the UGF, DC loop gain sign +1 at all 8 points
     - met
     - ``signoff sim crossings/crossings.toml loop --corner typical_hot``
   * - inner_loop
     - slow_bcs
     - return ratio -8.7 dB at 1.4 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.094 to 0.099 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner slow_bcs``
   * - inner_loop
     - fast_wcs
     - return ratio -9.9 dB at 1.1 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.114 to 0.119 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner fast_wcs``
   * - inner_loop
     - fast_hot_low
     - return ratio -10.4 dB at 1.5 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.108 to 0.113 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner fast_hot_low``
   * - inner_loop
     - slow_cold_high
     - return ratio -8.4 dB at 1.1 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.098 to 0.102 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner slow_cold_high``
   * - inner_loop
     - typical_cold
     - return ratio -8.4 dB at 1.3 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.093 to 0.099 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner typical_cold``
   * - inner_loop
     - typical_hot
     - return ratio -10.2 dB at 1.3 kHz (cload 2e-10 iload 0.01 vdd 2.2), Cd 0.114 to 0.118 V at 10 mA
     - met
     - ``signoff sim crossings/crossings.toml inner_loop --corner typical_hot``
   * - load_step
     - slow_bcs
     - undershoot 125.4 mV (vdd 2.2), overshoot 137.7 mV (vdd 2.2), counter-swing at most 0.4 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner slow_bcs``
   * - load_step
     - fast_wcs
     - undershoot 165.5 mV (vdd 2.2), overshoot 167.3 mV (vdd 2.2), counter-swing at most 1.9 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner fast_wcs``
   * - load_step
     - fast_hot_low
     - undershoot 153.6 mV (vdd 2.2), overshoot 172.4 mV (vdd 2.2), counter-swing at most 0.6 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner fast_hot_low``
   * - load_step
     - slow_cold_high
     - undershoot 134.2 mV (vdd 2.2), overshoot 123.0 mV (vdd 2.2), counter-swing at most 1.5 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner slow_cold_high``
   * - load_step
     - typical_cold
     - undershoot 124.6 mV (vdd 2.2), overshoot 124.0 mV (vdd 2.2), counter-swing at most 0.9 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner typical_cold``
   * - load_step
     - typical_hot
     - undershoot 166.2 mV (vdd 2.2), overshoot 173.3 mV (vdd 2.2), counter-swing at most 1.2 mV
     - met
     - ``signoff sim crossings/crossings.toml load_step --corner typical_hot``
   * - startup
     - slow_bcs
     - lowest output at 20 us 1.1951 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2041 V, soft-start 1.88 to 1.94 us
     - soft-start time constant missed, the rest met
     - ``signoff sim crossings/crossings.toml startup --corner slow_bcs``
   * - startup
     - fast_wcs
     - lowest output at 20 us 1.1810 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2052 V, soft-start 2.82 to 2.91 us
     - met
     - ``signoff sim crossings/crossings.toml startup --corner fast_wcs``
   * - startup
     - fast_hot_low
     - lowest output at 20 us 1.1954 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2061 V, soft-start 1.93 to 1.97 us
     - soft-start time constant missed, the rest met
     - ``signoff sim crossings/crossings.toml startup --corner fast_hot_low``
   * - startup
     - slow_cold_high
     - lowest output at 20 us 1.1768 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2007 V, soft-start 2.75 to 2.86 us
     - met
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold_high``
   * - startup
     - typical_cold
     - lowest output at 20 us 1.1903 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2038 V, soft-start 2.30 to 2.37 us
     - met
     - ``signoff sim crossings/crossings.toml startup --corner typical_cold``
   * - startup
     - typical_hot
     - lowest output at 20 us 1.1888 V (cload 5e-11 iload 0.01 vdd 2.2), peak 1.2054 V, soft-start 2.36 to 2.43 us
     - met
     - ``signoff sim crossings/crossings.toml startup --corner typical_hot``
   * - system
     - slow_bcs
     - self-test passes, output 1.1626 to 1.2816 V, test load 11.27 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner slow_bcs``
   * - system
     - fast_wcs
     - self-test passes, output 1.1538 to 1.2598 V, test load 8.96 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner fast_wcs``
   * - system
     - fast_hot_low
     - self-test passes, output 1.1454 to 1.2750 V, test load 10.92 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner fast_hot_low``
   * - system
     - slow_cold_high
     - self-test passes, output 1.1688 to 1.2621 V, test load 9.24 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner slow_cold_high``
   * - system
     - typical_cold
     - self-test passes, output 1.1675 to 1.2652 V, test load 10.21 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner typical_cold``
   * - system
     - typical_hot
     - self-test passes, output 1.1493 to 1.2748 V, test load 9.84 mA
     - met
     - ``signoff sim crossings/crossings.toml system --corner typical_hot``
   * - slow_ramp
     - slow_bcs
     - peak 1.2119 V (vdd 2.2), output before BIAS_OK 0.037 V (vdd 3.6)
     - met
     - ``signoff sim crossings/crossings.toml slow_ramp --corner slow_bcs``
   * - slow_ramp
     - fast_wcs
     - peak 1.2108 V (vdd 3.6), output before BIAS_OK 0.149 V (vdd 3.6)
     - met
     - ``signoff sim crossings/crossings.toml slow_ramp --corner fast_wcs``
   * - slow_ramp
     - fast_hot_low
     - peak 1.2118 V (vdd 3.6), output before BIAS_OK 0.133 V (vdd 3.6)
     - met
     - ``signoff sim crossings/crossings.toml slow_ramp --corner
       fast_hot_low``
   * - slow_ramp
     - slow_cold_high
     - peak 1.2099 V (vdd 2.2), output before BIAS_OK 0.049 V (vdd 3.6)
     - met
     - ``signoff sim crossings/crossings.toml slow_ramp --corner
       slow_cold_high``
   * - bias
     - slow_bcs
     - start 5.87 us, reference 0.922 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner slow_bcs``
   * - window
     - slow_bcs
     - trip points 1.1396 and 1.2647 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner slow_bcs
       --samples 0``
   * - testload
     - slow_bcs
     - sink 11.21 mA, edges 3.06 and 2.16 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner slow_bcs``
   * - bias
     - fast_wcs
     - start 3.71 us, reference 1.204 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner fast_wcs``
   * - window
     - fast_wcs
     - trip points 1.14 and 1.2644 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner fast_wcs
       --samples 0``
   * - testload
     - fast_wcs
     - sink 8.99 mA, edges 3.81 and 5.47 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner fast_wcs``
   * - bias
     - fast_hot_low
     - start 5.50 us, reference 1.367 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner fast_hot_low``
   * - window
     - fast_hot_low
     - trip points 1.1397 and 1.2636 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner fast_hot_low
       --samples 0``
   * - testload
     - fast_hot_low
     - sink 10.88 mA, edges 2.84 and 3.75 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner
       fast_hot_low``
   * - bias
     - slow_cold_high
     - start 3.91 us, reference 0.849 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner slow_cold_high``
   * - window
     - slow_cold_high
     - trip points 1.1398 and 1.2652 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner slow_cold_high
       --samples 0``
   * - testload
     - slow_cold_high
     - sink 9.25 mA, edges 4.06 and 3.08 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner
       slow_cold_high``
   * - bias
     - typical_cold
     - start 4.32 us, reference 0.894 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner typical_cold``
   * - window
     - typical_cold
     - trip points 1.1398 and 1.265 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner typical_cold
       --samples 0``
   * - testload
     - typical_cold
     - sink 10.16 mA, edges 3.32 and 2.91 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner
       typical_cold``
   * - bias
     - typical_hot
     - start 4.39 us, reference 1.275 uA
     - met
     - ``signoff sim crossings/crossings.toml bias --corner typical_hot``
   * - window
     - typical_hot
     - trip points 1.1399 and 1.2641 V, nominal (no mismatch samples)
     - inside both windows
     - ``signoff sim crossings/crossings.toml window --corner typical_hot
       --samples 0``
   * - testload
     - typical_hot
     - sink 9.85 mA, edges 3.64 and 4.10 us
     - met
     - ``signoff sim crossings/crossings.toml testload --corner typical_hot``

The gate charge of the load step is taken from device currents that only
the schematic names, so the bench gate_charge runs on the schematic
(``signoff sim crossings/crossings.toml gate_charge --corner tt
--schematic``). At tt, in the first 150 ns of the 0 to 10 mA edge, the
driver's pull-down gives 1.65 pC and stage 2 0.22 pC; on the release the
pull-up gives 2.29 pC, peaking at 15.9 uA, stops 44 ns after VOUT's peak,
and the pull-down gives none.
