* corlap noise: OTA noise of each held loop and VCMI noise, for the output noise estimate
* ============================================================================
* noise.sp : noise of the held loops and of VCMI, by device
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.include loops.inc

* ============================================================================
* VCMI source
* ============================================================================
* The two bias blocks of the loops drive nothing on VCMI there, so each takes
* the top plates that hang on VCMI at the end of one phase: integrators 1 and
* 3 and the trim array in phase 1, integrator 2 in phase 2. Their bottom
* plates sit on low-impedance nodes.
* Each plate hangs on its switch, a noiseless 650 ohm (ron_top of tg_ron at
* tt), since the kT/C part counts the switches' own noise. VCMI's noise is
* read on the plates of c1in and c21, as they sample it.
xtp11   tp11   0 c1in
xtp12   tp12   0 c12
xtp13   tp13   0 c1d
xtp14   tp14   0 c32
xtp15   tp15   0 c3d
ctp16   tp16   0 67f
xtp21   tp21   0 c21
xtp22   tp22   0 c23
rtp11   vcmib1 tp11 650 noisy=0
rtp12   vcmib1 tp12 650 noisy=0
rtp13   vcmib1 tp13 650 noisy=0
rtp14   vcmib1 tp14 650 noisy=0
rtp15   vcmib1 tp15 650 noisy=0
rtp16   vcmib1 tp16 650 noisy=0
rtp21   vcmib2 tp21 650 noisy=0
rtp22   vcmib2 tp22 650 noisy=0

* The extracted OTA's nulling resistor has a body node that only parasitic
* capacitors reach, and with the top-plate loads above the operating point at
* slow failed every gmin and source step. 1 Tohm from each node to ground
* lets it converge; it enters no noise sum.
.option rshunt=1e12

.control
set num_threads=1

* ============================================================================
* Operating point
* ============================================================================
* meas/noise.py withholds the estimate unless every OTA output sits at VCM
* and both VCMI copies at VCM/2.
op
let out1i_v = v(y1i)
let out1h_v = v(y1h)
let out2i_v = v(y2i)
let out2h_v = v(y2h)
let out3i_v = v(y3i)
let out3h_v = v(y3h)
let vcmi1_v = v(vcmib1)
let vcmi2_v = v(vcmib2)
let vcm_v = v(vcm)
print out1i_v out1h_v out2i_v out2h_v out3i_v out3h_v
print vcmi1_v vcmi2_v vcm_v

* ============================================================================
* Noise by device
* ============================================================================
* Each run lists every device's integrated output noise in a file of the run
* folder; printed to the log they would each become a figure.
noise v(y1i) vcm dec 20 100 1g 1
print all > noise_1i.txt
noise v(y1h) vcm dec 20 100 1g 1
print all > noise_1h.txt
noise v(y2i) vcm dec 20 100 1g 1
print all > noise_2i.txt
noise v(y2h) vcm dec 20 100 1g 1
print all > noise_2h.txt
noise v(y3i) vcm dec 20 100 1g 1
print all > noise_3i.txt
noise v(y3h) vcm dec 20 100 1g 1
print all > noise_3h.txt

* ---- VCMI on each phase's load, with its spectrum
* The divider and the buffer's pair move VCMI slowly, and the estimate reads
* how much of that survives between two samples from the spectrum, so these
* two runs start at 1 Hz. setplot previous returns to each run's spectrum.
noise v(tp11) vcm dec 20 1 1g 1
print all > noise_vcmi1.txt
setplot previous
wrdata spectrum_vcmi1.txt onoise_spectrum
noise v(tp21) vcm dec 20 1 1g 1
print all > noise_vcmi2.txt
setplot previous
wrdata spectrum_vcmi2.txt onoise_spectrum
.endc
.end
