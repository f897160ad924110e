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
| ff_cap_high | swing | met | 1.07543 V (at least 0.8) |
| ff_cap_high | band_low | met | 3.1805 GHz (at least 3.1) |
| ff_cap_high | band_high | met | 4.56157 GHz (at most 5) |
| ff_cap_high | band_width | met | 1.35104 GHz (at least 0.5) |
| ff_cap_high | energy | met | 78.1865 pJ (at most 80) |
| ff_cap_high | delay | met | 1.48801 ns (at most 2) |
| ff_cap_high | rail_settling | met | 228.63 ps (at least 100) |
| ff_cap_high | swing_typical | missed | 1.07543 V (at least 1.2) |
| ff_cap_high | rail_bounce | met | 4.36946 % (at most 5) |
| ff_cap_high | device_stress | met | 1.85159 V (at most 1.98) |
| ff_cap_high | gated_drive | met | 4.91859e-05 % (at most 10) |
| ff_cap_high | cascode_stress | met | 3.63158 V (at most 5) |
| ff_cap_high | supply_dip | met | 5.14206 % (at most 10) |
| ff_cap_high | supply_overshoot | met | 3.57402 % (at most 5) |
| ff_low_hot | swing | missed | 0.0854151 V (at least 0.8) |
| ff_low_hot | band_low | met | 3.47412 GHz (at least 3.1) |
| ff_low_hot | band_high | met | 4.86967 GHz (at most 5) |
| ff_low_hot | band_width | met | 1.31499 GHz (at least 0.5) |
| ff_low_hot | energy | met | 37.0273 pJ (at most 80) |
| ff_low_hot | delay | met | 1.52859 ns (at most 2) |
| ff_low_hot | rail_settling | met | 116.36 ps (at least 100) |
| ff_low_hot | swing_typical | missed | 0.0854151 V (at least 1.2) |
| ff_low_hot | rail_bounce | met | 4.31991 % (at most 5) |
| ff_low_hot | device_stress | met | 1.48358 V (at most 1.98) |
| ff_low_hot | gated_drive | met | 2.57234e-05 % (at most 10) |
| ff_low_hot | cascode_stress | met | 2.3762 V (at most 5) |
| ff_low_hot | supply_dip | met | 3.35458 % (at most 10) |
| ff_low_hot | supply_overshoot | met | 2.47128 % (at most 5) |
| fs | swing | met | 1.18075 V (at least 0.8) |
| fs | band_low | met | 3.30983 GHz (at least 3.1) |
| fs | band_high | met | 4.72946 GHz (at most 5) |
| fs | band_width | met | 1.40727 GHz (at least 0.5) |
| fs | energy | met | 73.9015 pJ (at most 80) |
| fs | delay | met | 1.41527 ns (at most 2) |
| fs | rail_settling | met | 195.029 ps (at least 100) |
| fs | swing_typical | missed | 1.18075 V (at least 1.2) |
| fs | rail_bounce | met | 3.94874 % (at most 5) |
| fs | device_stress | met | 1.82931 V (at most 1.98) |
| fs | gated_drive | met | 4.11555e-05 % (at most 10) |
| fs | cascode_stress | met | 3.51486 V (at most 5) |
| fs | supply_dip | met | 5.81871 % (at most 10) |
| fs | supply_overshoot | met | 4.09994 % (at most 5) |
| sf | swing | met | 1.33871 V (at least 0.8) |
| sf | band_low | met | 3.28855 GHz (at least 3.1) |
| sf | band_high | met | 4.60498 GHz (at most 5) |
| sf | band_width | met | 1.27591 GHz (at least 0.5) |
| sf | energy | met | 74.6384 pJ (at most 80) |
| sf | delay | met | 1.58805 ns (at most 2) |
| sf | rail_settling | met | 218.856 ps (at least 100) |
| sf | swing_typical | met | 1.33871 V (at least 1.2) |
| sf | rail_bounce | met | 4.04694 % (at most 5) |
| sf | device_stress | met | 1.77076 V (at most 1.98) |
| sf | gated_drive | met | 3.22465e-05 % (at most 10) |
| sf | cascode_stress | met | 3.79911 V (at most 5) |
| sf | supply_dip | met | 5.99796 % (at most 10) |
| sf | supply_overshoot | met | 4.1574 % (at most 5) |
| ss_cap_low | swing | met | 1.05418 V (at least 0.8) |
| ss_cap_low | band_low | met | 3.46139 GHz (at least 3.1) |
| ss_cap_low | band_high | met | 4.87905 GHz (at most 5) |
| ss_cap_low | band_width | met | 1.38197 GHz (at least 0.5) |
| ss_cap_low | energy | met | 62.9476 pJ (at most 80) |
| ss_cap_low | delay | met | 1.80806 ns (at most 2) |
| ss_cap_low | rail_settling | met | 214.784 ps (at least 100) |
| ss_cap_low | swing_typical | missed | 1.05418 V (at least 1.2) |
| ss_cap_low | rail_bounce | met | 3.49704 % (at most 5) |
| ss_cap_low | device_stress | met | 1.67785 V (at most 1.98) |
| ss_cap_low | gated_drive | met | 8.69346e-06 % (at most 10) |
| ss_cap_low | cascode_stress | met | 3.12684 V (at most 5) |
| ss_cap_low | supply_dip | met | 6.01045 % (at most 10) |
| ss_cap_low | supply_overshoot | met | 4.35545 % (at most 5) |
| ff_cap_high | sleep_current | met | 0.0707352 uA (at most 1) |
| ff_low_hot | sleep_current | met | 0.0560238 uA (at most 1) |
| fs | sleep_current | met | 0.0280246 uA (at most 1) |
| sf | sleep_current | met | 0.0202727 uA (at most 1) |
| ss_cap_low | sleep_current | met | 0.0246238 uA (at most 1) |

## Figures

| corner | bench | figures |
|---|---|---|
| ff_cap_high | filter | f_low=3.3282e+09, f_high=4.939e+09, gd0=5.4456e-10, z0=14.353, y0=0.11709, zt_peak_ohm=16.502, zt_peak_ghz=4.268, zt_centre_ohm=14.353, loss_db=10.84, f_low_ghz=3.3282, f_high_ghz=4.939, group_delay_ns=0.54456, drain_cap_pf=4.6589 |
| ff_low_hot | filter | f_low=3.6529e+09, f_high=5.2821e+09, gd0=6.2521e-10, z0=13.133, y0=0.1176, zt_peak_ohm=17.526, zt_peak_ghz=4.402, zt_centre_ohm=13.133, loss_db=11.612, f_low_ghz=3.6529, f_high_ghz=5.2821, group_delay_ns=0.62521, drain_cap_pf=4.6792 |
| fs | filter | f_low=3.4482e+09, f_high=5.1661e+09, gd0=5.6099e-10, z0=13.063, y0=0.11664, zt_peak_ohm=14.955, zt_peak_ghz=4.326, zt_centre_ohm=13.063, loss_db=11.658, f_low_ghz=3.4482, f_high_ghz=5.1661, group_delay_ns=0.56099, drain_cap_pf=4.6411 |
| sf | filter | f_low=3.5136e+09, f_high=5.1254e+09, gd0=5.5787e-10, z0=13.999, y0=0.11331, zt_peak_ohm=17.749, zt_peak_ghz=4.4, zt_centre_ohm=13.999, loss_db=11.057, f_low_ghz=3.5136, f_high_ghz=5.1254, group_delay_ns=0.55787, drain_cap_pf=4.5084 |
| ss_cap_low | filter | f_low=3.6401e+09, f_high=5.3789e+09, gd0=5.8639e-10, z0=11.559, y0=0.11357, zt_peak_ohm=15.684, zt_peak_ghz=4.452, zt_centre_ohm=11.559, loss_db=12.721, f_low_ghz=3.6401, f_high_ghz=5.3789, group_delay_ns=0.58639, drain_cap_pf=4.5188 |
| ff_cap_high | pulse | vpp=1.0754, band_low_ghz=3.1805, band_high_ghz=4.5616, band_width_ghz=1.351, energy_pj=78.186, delay_ns=1.488, rail_margin_ps=228.63, rail_bounce_pct=4.3695, drain_peak_v=3.6316, stress_peak_v=1.8516, cascode_peak_v=3.6316, drvg_early_pct=4.9186e-05, supply_dip_pct=5.1421, supply_overshoot_pct=3.574, nandb_width_ps=87.515, drvg_width_ps=74.052, sleep_ua=0.17358 |
| ff_low_hot | pulse | vpp=0.085415, band_low_ghz=3.4741, band_high_ghz=4.8697, band_width_ghz=1.315, energy_pj=37.027, delay_ns=1.5286, rail_margin_ps=116.36, rail_bounce_pct=4.3199, drain_peak_v=2.3762, stress_peak_v=1.4836, cascode_peak_v=2.3762, drvg_early_pct=2.5723e-05, supply_dip_pct=3.3546, supply_overshoot_pct=2.4713, nandb_width_ps=115.15, drvg_width_ps=78.449, sleep_ua=0.16241 |
| fs | pulse | vpp=1.1807, band_low_ghz=3.3098, band_high_ghz=4.7295, band_width_ghz=1.4073, energy_pj=73.901, delay_ns=1.4153, rail_margin_ps=195.03, rail_bounce_pct=3.9487, drain_peak_v=3.5149, stress_peak_v=1.8293, cascode_peak_v=3.5149, drvg_early_pct=4.1156e-05, supply_dip_pct=5.8187, supply_overshoot_pct=4.0999, nandb_width_ps=119.71, drvg_width_ps=121.5, sleep_ua=0.148 |
| sf | pulse | vpp=1.3387, band_low_ghz=3.2885, band_high_ghz=4.605, band_width_ghz=1.2759, energy_pj=74.638, delay_ns=1.588, rail_margin_ps=218.86, rail_bounce_pct=4.0469, drain_peak_v=3.7991, stress_peak_v=1.7708, cascode_peak_v=3.7991, drvg_early_pct=3.2246e-05, supply_dip_pct=5.998, supply_overshoot_pct=4.1574, nandb_width_ps=132.02, drvg_width_ps=106.21, sleep_ua=0.11167 |
| ss_cap_low | pulse | vpp=1.0542, band_low_ghz=3.4614, band_high_ghz=4.8791, band_width_ghz=1.382, energy_pj=62.948, delay_ns=1.8081, rail_margin_ps=214.78, rail_bounce_pct=3.497, drain_peak_v=3.1268, stress_peak_v=1.6779, cascode_peak_v=3.1268, drvg_early_pct=8.6935e-06, supply_dip_pct=6.0104, supply_overshoot_pct=4.3555, nandb_width_ps=183.16, drvg_width_ps=161.99, sleep_ua=0.1376 |
| ff_cap_high | sleep | current_ua=0.070735 |
| ff_low_hot | sleep | current_ua=0.056024 |
| fs | sleep | current_ua=0.028025 |
| sf | sleep | current_ua=0.020273 |
| ss_cap_low | sleep | current_ua=0.024624 |
