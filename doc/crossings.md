# Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges,
outside CI, by `make crossings` (`signoff sim crossings/crossings.toml BENCH --corner CORNER`
for each bench and corner, with the extracted core and the other blocks' schematics). This file is
written by crossings/table.py from those runs. A row is judged by `signoff sim` against the specification's limits and the project's rows.
`signoff sim` also prints rows that the specification sets at one corner only (energy at tt, the
stretch swing at tt), so a miss of those at a crossing binds nothing.

| corner | process, supply, temperature, res and cap |
|---|---|
| ff_low_hot | ff, 1.62 V, 70 C, low |
| sf | sf, 1.8 V, 27 C, nominal |
| fs | fs, 1.8 V, 27 C, nominal |
| ss_cap_low | ss, 1.62 V, 0 C, low |
| ff_cap_high | ff, 1.98 V, 70 C, high |

## Rows

| corner | row | state | figure |
|---|---|---|---|
| ff_cap_high | swing | met | 1.26946 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.13877 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.57572 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.42151 GHz (at least 0.5) |
| ff_cap_high | energy | missed | 87.1275 pJ (at most 80) |
| ff_cap_high | delay | met | 1.36911 ns (at most 2) |
| ff_cap_high | rail_settling | met | 213.998 ps (at least 100) |
| ff_cap_high | swing_typical | met | 1.26946 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 4.48325 % (at most 5) |
| ff_cap_high | device_stress | met | 1.93188 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 5.07638e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.94032 V (at most 5) |
| ff_cap_high | supply_dip | met | 5.76968 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.99197 % (at most 5) |
| ff_low_hot | swing | met | 0.850866 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.48174 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.9427 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.43478 GHz (at least 0.5) |
| ff_low_hot | energy | met | 51.0824 pJ (at most 80) |
| ff_low_hot | delay | met | 1.40178 ns (at most 2) |
| ff_low_hot | rail_settling | met | 126.242 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.850866 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 4.47457 % (at most 5) |
| ff_low_hot | device_stress | met | 1.57062 V (at most 1.98) |
| ff_low_hot | gated_drive | met | 8.51458e-06 % (at most 10) |
| ff_low_hot | cascode_stress | met | 3.00757 V (at most 5) |
| ff_low_hot | supply_dip | met | 4.84863 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 3.48043 % (at most 5) |
| fs | swing | met | 1.15083 V (at least 0.8) |
| fs | band_low | met | 3.30273 GHz (at least 3.1) |
| fs | band_high | met | 4.81505 GHz (at most 5) |
| fs | band_width | met | 1.50682 GHz (at least 0.5) |
| fs | energy | met | 70.4668 pJ (at most 80) |
| fs | delay | met | 1.39746 ns (at most 2) |
| fs | rail_settling | met | 194.37 ps (at least 100) |
| fs | swing_typical | missed | 1.15083 V (at least 1.2) |
| fs | rail_bounce | met | 4.34088 % (at most 5) |
| fs | device_stress | met | 1.83122 V (at most 1.98) |
| fs | gated_drive | met | 4.31499e-05 % (at most 10) |
| fs | cascode_stress | met | 3.51881 V (at most 5) |
| fs | supply_dip | met | 5.5302 % (at most 10) |
| fs | supply_overshoot | met | 3.90146 % (at most 5) |
| sf | swing | met | 1.42071 V (at least 0.8) |
| sf | band_low | met | 3.2819 GHz (at least 3.1) |
| sf | band_high | met | 4.64811 GHz (at most 5) |
| sf | band_width | met | 1.36046 GHz (at least 0.5) |
| sf | energy | missed | 81.9508 pJ (at most 80) |
| sf | delay | met | 1.45016 ns (at most 2) |
| sf | rail_settling | met | 215.199 ps (at least 100) |
| sf | swing_typical | met | 1.42071 V (at least 1.2) |
| sf | rail_bounce | met | 4.19334 % (at most 5) |
| sf | device_stress | met | 1.80273 V (at most 1.98) |
| sf | gated_drive | met | 3.6961e-05 % (at most 10) |
| sf | cascode_stress | met | 3.95616 V (at most 5) |
| sf | supply_dip | met | 6.5694 % (at most 10) |
| sf | supply_overshoot | met | 4.57505 % (at most 5) |
| ss_cap_low | swing | met | 1.05542 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.45647 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.9597 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.48409 GHz (at least 0.5) |
| ss_cap_low | energy | met | 64.1662 pJ (at most 80) |
| ss_cap_low | delay | met | 1.66503 ns (at most 2) |
| ss_cap_low | rail_settling | met | 212.195 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 1.05542 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.79379 % (at most 5) |
| ss_cap_low | device_stress | met | 1.68906 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 3.56916e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.20049 V (at most 5) |
| ss_cap_low | supply_dip | met | 6.1282 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.4451 % (at most 5) |
| ff_cap_high | sleep_current | met | 0.0707855 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0561935 uA (at most 1) |
| fs | sleep_current | met | 0.0281635 uA (at most 1) |
| sf | sleep_current | met | 0.0202708 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0246901 uA (at most 1) |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.2345e+09, f_high=4.7927e+09, gd0=6.0836e-10, z0=15.509, y0=0.11709, zt_peak_ohm=16.321, zt_peak_ghz=4.144, zt_centre_ohm=15.509, loss_db=10.168, f_low_ghz=3.2345, f_high_ghz=4.7927, group_delay_ns=0.60836, drain_cap_pf=4.6589 |
| ff_low_hot | filter | f_low=3.552e+09, f_high=5.128e+09, gd0=6.5798e-10, z0=15.285, y0=0.1176, zt_peak_ohm=17.4, zt_peak_ghz=4.276, zt_centre_ohm=15.285, loss_db=10.294, f_low_ghz=3.552, f_high_ghz=5.128, group_delay_ns=0.65798, drain_cap_pf=4.6792 |
| fs | filter | f_low=3.3531e+09, f_high=5.0105e+09, gd0=5.775e-10, z0=14.04, y0=0.11664, zt_peak_ohm=14.851, zt_peak_ghz=4.198, zt_centre_ohm=14.04, loss_db=11.032, f_low_ghz=3.3531, f_high_ghz=5.0105, group_delay_ns=0.5775, drain_cap_pf=4.6411 |
| sf | filter | f_low=3.4155e+09, f_high=4.9745e+09, gd0=5.8043e-10, z0=15.456, y0=0.11331, zt_peak_ohm=17.594, zt_peak_ghz=4.274, zt_centre_ohm=15.457, loss_db=10.197, f_low_ghz=3.4155, f_high_ghz=4.9745, group_delay_ns=0.58043, drain_cap_pf=4.5084 |
| ss_cap_low | filter | f_low=3.5399e+09, f_high=5.2186e+09, gd0=6.1755e-10, z0=13.42, y0=0.11357, zt_peak_ohm=15.59, zt_peak_ghz=4.322, zt_centre_ohm=13.42, loss_db=11.425, f_low_ghz=3.5399, f_high_ghz=5.2186, group_delay_ns=0.61755, drain_cap_pf=4.5188 |
| ff_cap_high | pulse | vpp=1.2695, band_low_ghz=3.1388, band_high_ghz=4.5757, band_width_ghz=1.4215, energy_pj=87.127, delay_ns=1.3691, rail_margin_ps=214, rail_bounce_pct=4.4832, drain_peak_v=3.9403, stress_peak_v=1.9319, cascode_peak_v=3.9403, drvg_early_pct=5.0764e-05, supply_dip_pct=5.7697, supply_overshoot_pct=3.992, nandb_width_ps=93.75, drvg_width_ps=86.413, sleep_ua=0.17519 |
| ff_low_hot | pulse | vpp=0.85087, band_low_ghz=3.4817, band_high_ghz=4.9427, band_width_ghz=1.4348, energy_pj=51.082, delay_ns=1.4018, rail_margin_ps=126.24, rail_bounce_pct=4.4746, drain_peak_v=3.0076, stress_peak_v=1.5706, cascode_peak_v=3.0076, drvg_early_pct=8.5146e-06, supply_dip_pct=4.8486, supply_overshoot_pct=3.4804, nandb_width_ps=122.42, drvg_width_ps=100.4, sleep_ua=0.16447 |
| fs | pulse | vpp=1.1508, band_low_ghz=3.3027, band_high_ghz=4.8151, band_width_ghz=1.5068, energy_pj=70.467, delay_ns=1.3975, rail_margin_ps=194.37, rail_bounce_pct=4.3409, drain_peak_v=3.5188, stress_peak_v=1.8312, cascode_peak_v=3.5188, drvg_early_pct=4.315e-05, supply_dip_pct=5.5302, supply_overshoot_pct=3.9015, nandb_width_ps=116.05, drvg_width_ps=113.14, sleep_ua=0.14818 |
| sf | pulse | vpp=1.4207, band_low_ghz=3.2819, band_high_ghz=4.6481, band_width_ghz=1.3605, energy_pj=81.951, delay_ns=1.4502, rail_margin_ps=215.2, rail_bounce_pct=4.1933, drain_peak_v=3.9562, stress_peak_v=1.8027, cascode_peak_v=3.9562, drvg_early_pct=3.6961e-05, supply_dip_pct=6.5694, supply_overshoot_pct=4.5751, nandb_width_ps=136.89, drvg_width_ps=119.89, sleep_ua=0.11186 |
| ss_cap_low | pulse | vpp=1.0554, band_low_ghz=3.4565, band_high_ghz=4.9597, band_width_ghz=1.4841, energy_pj=64.166, delay_ns=1.665, rail_margin_ps=212.19, rail_bounce_pct=3.7938, drain_peak_v=3.2005, stress_peak_v=1.6891, cascode_peak_v=3.2005, drvg_early_pct=3.5692e-06, supply_dip_pct=6.1282, supply_overshoot_pct=4.4451, nandb_width_ps=183.54, drvg_width_ps=164.55, sleep_ua=0.13841 |
| ff_cap_high | sleep | current_ua=0.070786 |
| ff_low_hot | sleep | current_ua=0.056194 |
| fs | sleep | current_ua=0.028164 |
| sf | sleep | current_ua=0.020271 |
| ss_cap_low | sleep | current_ua=0.02469 |
