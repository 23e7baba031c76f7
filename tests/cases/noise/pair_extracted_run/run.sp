* run at tt, 1.8 V, 27 C
.include cells.spice
Vdd vdd 0 1.8
Vss vss 0 0
Vinp inp 0 dc 0.3 ac 1
Vinn inn 0 0.3
Xota inp inn outp outn vdd vss ota
Rload_p outp 0 10k
Rload_n outn 0 10k
.control
set num_threads=1
noise v(outp, outn) Vinp lin 1 100k 100k 1
print all > contributions.txt
.endc
