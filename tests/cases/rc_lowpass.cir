rc low-pass for the raw-file and table reader cases
* test_spice_output.py runs this deck in a scratch folder for the raw files and tables it reads

v1 in 0 dc 0 ac 1 pulse(0 1 0 1u 1u 1 2)
r1 in out 1k
c1 out 0 1n  $ tau = 1 us, corner at 159 kHz

.control
* ten digits in the tables, which the cases compare with the raw files
set numdgt=10

tran 0.5u 5u
set filetype=binary
write rc_tran_binary.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
wrdata rc_tran.txt v(in) v(out)

ac dec 3 1k 10meg
set filetype=binary
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
wrdata rc_ac.txt v(out)

dc v1 0 1 0.25
set filetype=binary
write rc_dc_binary.raw v(in) v(out) i(v1)
.endc

.end
