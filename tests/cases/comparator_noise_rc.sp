rc low-pass for the noise integration helper
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
noise v(out) vin dec 50 1k 1e12
setplot previous
wrdata rc_1p onoise_spectrum
destroy all
alter c1 c = 2p
noise v(out) vin dec 50 1k 1e12
setplot previous
wrdata rc_2p onoise_spectrum
.endc
.end
