# Corner crossings

The sign-off corners pair slow devices with cold, a low supply and high resistance and capacitance
(ss), and fast devices with hot, a high supply and low resistance and capacitance (ff). The
specification's ranges allow the other pairings as well, so each block's shortest bench is run once
at five crossings before the corners count as closed. `make crossings` runs them outside the sign-off
run and leaves each run's log and report in `build/crossings/`. It fails when any run misses a row.

| crossing | devices | temperature | VDDA | VCCD | resistors and capacitors | run as |
|---|---|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.62 V | 1.62 V | high | corner `ss` of `signoff/carvox.toml` |
| fast and hot at low supply | ff | 85 C | 1.62 V | 1.98 V | low | corner `ff` with `--at vdd=1.62` |
| slow devices, fast passives | ss | -40 C | 1.62 V | 1.62 V | low | corner `ss_rc_low` of `crossings/carvox_crossings.toml` |
| fast devices, slow passives | ff | 85 C | 1.98 V | 1.98 V | high | corner `ff_rc_high` of `crossings/carvox_crossings.toml` |
| fast and cold at high supply | ff | -40 C | 1.98 V | 1.98 V | low | corner `ff_cold` of `crossings/carvox_crossings.toml` |

The fast and cold crossing gives the bootstrap its sharpest edges at the highest supply, where its
stress rows are tightest. Only the sampler bench has been run there so far, on the extracted
bootstrap (`signoff sim crossings/carvox_crossings.toml sampler --corner ff_cold`): THD -126.4 dBc,
`bootstrap_stress` 6.8 mV and `bootstrap_stress_off` 1.1 mV, the worst pair again being Mcharge's
gate against vdda. The tables below hold no figures for it.
The slow and cold crossing is the ss sign-off corner itself. At ff only VDDA is lowered, as a row
with `at = {vdd = 1.62}` would run it, so the phase driver's input stage keeps VCCD at 1.98 V. The
passive crossings keep the temperature and supply of their devices' corner. They need corners that the
locked limits do not have, so they live in a configuration of their own that includes
`signoff/carvox.toml` and sits outside `signoff/`, where `make signoff` would pick it up. Mismatch
samples are left out, so the comparator bench prints its nominal figures and no row.

| block | bench |
|---|---|
| OTA with its bias and common-mode loop | `ota_ac` |
| integrator banks, phase driver and OTA settling | `ota_step` |
| common-mode start-up from either rail, VCM | `ota_startup`, `ota_startup_upper` |
| bootstrapped input switches | `sampler` |
| comparator | `comparator` |
| mid-rail switches | `switches` |
| whole modulator | `modulator_dc_negative` |

## Results

Every figure below comes from one set of the `make crossings` runs on the design of commit 6bacb79,
in which the OTA, the bootstrap, the comparator and both capacitor banks were drawn and extracted and
the adder was still a schematic, and in which Ca2 was released four delay taps after the strobe (the
release is five taps now, and the adder is drawn since). The runs were started side by side, five at a
time, with the same commands as the Makefile's target, while other simulations shared the machine.
The table was written by `doc/results_table.py --crossings` from that run's `build/crossings` folder.
The netlist column names the cells that each bench simulated as extractions. Misses are in bold.

| row | limit | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | ss, low R and C | ff, high R and C | ff, -40 C, 1.98 V | netlist |
|---|---|---|---|---|---|---|---|
| main_function | at most 1 % FS | 0.0229 | 0.0467 |  |  |  | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| ota_gain | at least 66 dB | 73.1 | 68.2 | 71 | 72.3 | 72.3 | extracted ota; rest schematic |
| ota_pm_int1 | at least 60 deg | 84.9 | 83.4 | 84.2 | 84.3 | 84.7 | extracted ota; rest schematic |
| ota_pm_int2 | at least 60 deg | 76.8 | 73.8 | 75.2 | 75.7 | 76.2 | extracted ota; rest schematic |
| ota_cm_pm | at least 60 deg | 63.4 | 69.1 | 64.8 | 66.1 | 67.7 | extracted ota; rest schematic |
| ota_step_int1 | at most 0.2 % | **0.761** | **0.277** | 0.148 | **1.62** | 0.156 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| ota_step_int2 | at most 0.2 % | 0.0288 | 0.023 | 0.0208 | 0.0244 | 0.02 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| ota_startup | at most 20 mV | 11.3 | 7.25 | 12.9 | 3.51 | **20.2** | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| sampler_thd | at most -80 dBc | -137 | -136 | -135 | -119 | -126 | extracted bootstrap; rest schematic |
| decision_errors_negative | at most 0 | 0 | 0 |  |  |  | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| integrator1_peak_negative | at most 0.45 FS | 0.198 | 0.219 |  |  |  | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| ota_pm_int2_released | at least 60 deg | 72.9 | 69.2 | 70.8 | 71.5 | 72.1 | extracted ota; rest schematic |
| ota_gain_swing | at least 66 dB | 67.2 | **62.3** | 68.9 | 70 | 71.8 | extracted ota; rest schematic |
| ota_flicker | at most 3e-11 V2 | **8.14e-11** | **1.11e-10** | **9.47e-11** | **9.46e-11** | **9.47e-11** | extracted ota; rest schematic |
| ota_startup_upper | at most 20 mV | 8.76 | 5.01 | 17.1 | 5.8 | **20.8** | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| vcm_startup_16 | at most 13 mV | 7.57 | 6.39 | 5.4 | 7.11 | 3.49 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| vcm_startup_32 | at most 13 mV | 3.39 | 4.26 | 7.45 | 6.02 | 2.49 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| vcm_startup_upper_16 | at most 13 mV | 4.31 | 4.26 | 12.2 | 1.11 | 7.41 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| vcm_startup_upper_32 | at most 13 mV | 6.75 | 6.22 | 3.97 | 4.26 | 2.14 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| bootstrap_stress | at most 50 mV | 40.5 | 39.2 | 36.4 | 2.5 | 6.83 | extracted bootstrap; rest schematic |
| bootstrap_stress_off | at most 50 mV | 1.3 | 0.708 | 1.2 | 0.983 | 1.11 | extracted bootstrap; rest schematic |
| switch_cs1_short_ron | at most 65 kohm | 6.94 | 1.27 | 6.92 | 0.694 | 0.532 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cs1_short_residual | at most 0.26 mV | 0.176 | 0.0509 | 0.0253 | 0.0306 | 0.00099 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cs1_top_residual | at most 0.26 mV | **8.75** | 0.00234 | **9.32** | **11.9** | 0.00231 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_dac_park_residual | at most 0.81 mV | **434** | 0.00243 | **405** | **15.3** | 0.00349 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cs2_bottom_residual | at most 0.26 mV | 0.00348 | 0.000209 | 0.00162 | 0.00459 | 8.01e-05 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cs2_top_residual | at most 0.26 mV | 0.0356 | 0.00906 | 0.00637 | 0.0545 | 0.00291 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_q4_input_residual | at most 0.75 mV | 0.00356 | 0.00353 | 0.00398 | 0.00115 | 0.469 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_q4_output_residual | at most 40 mV | 0.0096 | 0.393 | 0.00371 | 0.448 | 28.6 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_sum_reset_residual | at most 0.4 mV | **0.713** | 0.049 | 0.115 | 0.27 | 0.0202 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_adder_input_residual | at most 5.2 mV | 0.00638 | 0.00255 | 0.0013 | 0.0235 | 0.000126 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_adder_first_residual | at most 1.9 mV | 0.0236 | 0.00299 | 0.00306 | 0.0297 | 0.000346 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_adder_second_residual | at most 0.66 mV | 0.069 | 0.0103 | 0.0184 | 0.0761 | 0.00296 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cmfb_charge_residual | at most 1 mV | 0.0318 | 0.00352 | 0.0305 | 0.00132 | 0.000651 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_cmfb_share_residual | at most 1 mV | 0.0606 | 0.354 | 0.0957 | 0.333 | **24.6** | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_ch1_reset_residual | at most 3 mV | 0.64 | 0.0543 | 0.605 | 0.0377 | 0.0211 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |
| switch_ch2_reset_residual | at most 3 mV | 1.64 | 0.21 | 1.11 | 0.433 | 0.0103 | extracted bootstrap, comparator, int1_bank, int2_bank, ota; rest schematic |

`modulator_dc_negative` did not finish within its 12 minutes at the three crossings `ss_rc_low`,
`ff_rc_high` and `ff_cold` on the loaded machine, so those columns give no `main_function` figure.
The bench's time-out is 24 minutes now.

## Misses and what was done

`ota_step_int1` misses at ss itself (0.761 %), at ff with VDDA at 1.62 V (0.277 %) and at ff with
high resistance and capacitance (1.62 %), where the schematic banks read 0.184, 0.032 and 0.265 %.
The drawn int1_bank adds about 250 fF to each OTA output, and the first hold slews longer. A tail of
13 uA in place of 10 uA brings ss back to 0.137 % on a scratch copy of the extracted netlist (design
notes, Capacitor banks). The 13 uA tail went into the design after these runs; the crossings have not
been run on it, and the row is listed in `signoff/pending`. Like the row everywhere, these figures
are read where p12t's gate has fallen to 90 %, when its edge already moves the virtual ground, so
they leave out most of the static error (the note below the README's results table).

`switch_cs1_top_residual`, `switch_dac_park_residual` and `switch_sum_reset_residual` miss at ss and
at the passive crossings with the drawn banks (8.75 mV, 434 mV and 0.713 mV at ss), while tt and ff
at 1.62 V meet them. They were met with the schematic banks (0.000882, 0.00084 and 0.369 mV at ss).
The cause is not traced yet, and the rows are listed.

At ff, -40 C and 1.98 V (`ff_cold`) `ota_startup` reads 20.2 mV and `ota_startup_upper` 20.8 mV
against 20 mV, and the CMFB share residual 24.6 mV against 1 mV. The bootstrap's stress rows hold
there (6.83 and 1.1 mV). These are listed as well.

`ota_gain_swing` misses at ff, 85 C with VDDA at 1.62 V (62.3 dB against 66 dB). The output stack
runs out of headroom at the swing edge, and three attempts reached at most 64.1 dB (design notes,
OTA). `ota_flicker` misses everywhere, as at the sign-off corners, and is listed with its attempts.
