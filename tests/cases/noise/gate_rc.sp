* Gate filter noise case: a 12 kohm diode node driving 15 Mohm into 21.5 pF
* Writes gate_rc.txt, the onoise and inoise spectra at the gate from a probe current at the diode node.
iprobe 0 ib dc 0 ac 1
rdiode ib 0 12k
rfilter ib gate 15meg
cgate gate 0 21.5p
.temp 27
.control
set num_threads=1
noise v(gate) iprobe dec 10 10 100meg
setplot noise1
wrdata gate_rc.txt onoise_spectrum inoise_spectrum
.endc
.end
