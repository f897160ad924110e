# Sizing tables

The transistor sizes of mamut-edge are chosen from gm/ID, leakage and inverter delay tables, which `make tables` builds with ngspice from the SKY130 models at every corner of signoff/mamut_edge.limits.toml. The tables are written to build/tables, with one ngspice run folder for each deck under build/tables/runs. A full build takes about 20 s with three ngspice processes.

The models are loaded from the combined library under `$PDK_ROOT/sky130A/libs.tech/combined` (PDK_ROOT defaults to /opt/pdk), in the same order as the decks of `signoff sim`. Each corner takes its transistor process from the corner's process and its passive corner from res and cap. A missing model file stops the build with the file's name.

## gm/ID tables

Each device is swept with VGS from 0 to VDD in 10 mV steps at VDS = VDD/2, with source and bulk tied together. The devices are 10 um wide in two fingers of 5 um, and every instance carries the junction areas and perimeters that the PDK's schematic symbols compute.

| device | lengths (um) |
|---|---|
| nfet_01v8 | 0.15, 0.18, 0.25, 0.5 |
| nfet_01v8_lvt | 0.15, 0.18, 0.25, 0.5 |
| pfet_01v8 | 0.15, 0.18, 0.25, 0.5 |
| nfet_g5v0d10v5 | 0.5 |

The file gmid_DEVICE_CORNER.csv holds one row for each length and VGS point.

| column | meaning | unit |
|---|---|---|
| l | gate length | um |
| vgs | gate to source voltage | V |
| id | drain current | A |
| gm | transconductance | S |
| gm_id | gm/ID | 1/V |
| id_w | drain current per width | A/um |
| ft | gm / (2 pi Cgg) | Hz |

The pfet_01v8 rows give VGS and ID as magnitudes. The values of id, gm and Cgg are those of the BSIM4 device inside the PDK's subcircuit, so gm excludes the drop across the source resistance. Cgg is the intrinsic gate capacitance plus the gate overlap capacitances, which agrees with an AC measurement of the gate current within 1 %.

The sum of the probed drain currents is checked against the current of the drain source, to catch a wrong probe name or sign.

## Leakage

The file leakage.csv gives the drain current per um of width at VGS = 0 and VDS = VDD for every device, length and corner (columns device, l, corner, vdd, temp, id_w). The current is taken from the drain source, so it includes the junction leakage of the drain.

The pfet_01v8 at L 0.15 um leaks far more than at 0.18 um, most of all at ff_hot. Any pfet that is off during sleep should be checked against this table.

| pfet_01v8 at ff_hot | L 0.15 um | L 0.18 um | L 0.25 um |
|---|---|---|---|
| leakage (nA/um) | 17.4 | 0.032 | 0.00033 |

## Inverter delay

The inverter under test has a pfet_01v8 twice as wide as its nfet, both 0.15 um long, and is driven by a like inverter from a ramp with 50 ps edges. The nfet is nfet_01v8 in inverter_nfet_01v8.csv and nfet_01v8_lvt in inverter_nfet_01v8_lvt.csv. Each file holds one row for every corner, nfet width (0.42, 1, 2 and 5 um) and load capacitance (2, 5, 10, 20 and 50 fF).

| column | meaning | unit |
|---|---|---|
| corner | corner name | |
| wn, wp | nfet and pfet width | um |
| load | load capacitance | F |
| tphl | input 50 % to output falling through 50 % | s |
| tplh | input 50 % to output rising through 50 % | s |
| rise, fall | output 10 to 90 % transition | s |

The file fo4.csv has the same timing columns, with a column nfet in place of load, for an inverter that drives four like inverters, each of which drives four more.

## Summary

The file summary.txt gives, for each device, corner and length, id_w and ft at gm/ID of 5, 10, 15 and 20, then the leakage per um, the fanout-of-four delay and the delay with a 2 um nfet into 10 fF.

The gm/ID curve of pfet_01v8 has a plateau near 15 in weak inversion, so a gm/ID value can be met at two gate voltages. The summary takes the one at the higher VGS, where the device is biased in practice. A dash marks a gm/ID that the sweep from 0 to VDD never reaches, for example 20 on nfet_g5v0d10v5.

## Checks

tables.py exits with an error, and writes no table, when ngspice exits with a non-zero code, when its log reports an error or a warning, when a written vector is missing from a raw file, or when a waveform lacks an edge that a measurement needs. The measurements and the parsing of ngspice output are covered by tests/test_sizing.py, which runs without ngspice on the cases in tests/cases.
