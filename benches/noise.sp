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
xtp11   vcmib1 0 c1in
xtp12   vcmib1 0 c12
xtp13   vcmib1 0 c1d
xtp14   vcmib1 0 c32
xtp15   vcmib1 0 c3d
ctp16   vcmib1 0 67f
xtp21   vcmib2 0 c21
xtp22   vcmib2 0 c23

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
noise v(vcmib1) vcm dec 20 100 1g 1
print all > noise_vcmi1.txt
noise v(vcmib2) vcm dec 20 100 1g 1
print all > noise_vcmi2.txt
.endc
.end
