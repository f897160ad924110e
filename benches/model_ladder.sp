mamut-edge model run: ladder transimpedance from the secondary's current through C1 to RFOUT
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
idrive 0 sec dc 0 ac 1
xladder sec rfout 0 ladder
rload rfout 0 50

.control
set num_threads=1
ac lin 5000 10meg 50g
let zt = v(rfout)
set filetype=binary
write model_ladder.raw zt
.endc
.end
