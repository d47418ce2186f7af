* ph_chops check on a PH source; the test puts in the PH waveform
Vvdd vdd 0 1.8
Vph xdut.ph 0 PH_SOURCE
.control
set num_threads=1
tran 1n 12u
set ph_from = 2u
set ph_to = 10u
set ph_periods = 8
.include ../../tb/ph_chops.inc
echo "ph_chops = $&ph_chops"
.endc
.end
