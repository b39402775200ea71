* ============================================================================
* vcmi_loop.inc : VCMI buffer on its switched loads
* ============================================================================
* Uses the supplies, references and integrator cells of loops.inc.
* The buffer's output q is broken from its VCMI net vb by vq (voltage) and
* iq (current injection). Each copy carries the top plates that sit on VCMI in
* its phase through their real switches, and the three OTA inputs. Summing
* nodes sit on ideal VCMI and outputs on ideal VCM.

* ----------------------------------------------------------------------------
* Phase 1: integrators 1 and 3 and the trim array
* ----------------------------------------------------------------------------
xcorep1  ib1p1 ib2p1 ib3p1 pgp1 vdd 0 bias_core
xbufp1   vcm qp1 vbp1 pgp1 vdd 0 vcmi_buffer
vqp1     vbp1 qp1 dc 0 ac 0
iqp1     0 vbp1 dc 0 ac 0
cwp1     vbp1 0 20f

xld1p1   vcm vcm vcm vcmi lo vbp1 vcm hi lo hi lo lo hi lo hi vdd 0 integ1_sc
xld2p1   vcm vcm vcm vcmi vbp1 vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc
xld3p1   vcm vcm vcmi vbp1 vcm hi lo hi lo lo hi lo hi vdd 0 integ3_sc
xldtp1   vcmi vbp1 vtrim lo lo lo lo lo lo hi lo hi lo lo hi lo hi vdd 0 trim

* OTA inputs, each OTA a follower
xota1p1  vbp1 fo1p1 fo1p1 ib1p1 vdd 0 ota
xota2p1  vbp1 fo2p1 fo2p1 ib2p1 vdd 0 ota
xota3p1  vbp1 fo3p1 fo3p1 ib3p1 vdd 0 ota
cfo1p1   fo1p1 0 2p
cfo2p1   fo2p1 0 2p
cfo3p1   fo3p1 0 2p

* ----------------------------------------------------------------------------
* Phase 2: integrator 2
* ----------------------------------------------------------------------------
xcorep2  ib1p2 ib2p2 ib3p2 pgp2 vdd 0 bias_core
xbufp2   vcm qp2 vbp2 pgp2 vdd 0 vcmi_buffer
vqp2     vbp2 qp2 dc 0 ac 0
iqp2     0 vbp2 dc 0 ac 0
cwp2     vbp2 0 20f

xld1p2   vcm vcm vcm vcmi lo vbp2 vcm lo hi lo hi hi lo hi lo vdd 0 integ1_sc
xld2p2   vcm vcm vcm vcmi vbp2 vcm lo hi lo hi hi lo hi lo vdd 0 integ2_sc
xld3p2   vcm vcm vcmi vbp2 vcm lo hi lo hi hi lo hi lo vdd 0 integ3_sc
xldtp2   vcmi vbp2 vtrim lo lo lo lo lo lo lo hi lo hi hi lo hi lo vdd 0 trim

xota1p2  vbp2 fo1p2 fo1p2 ib1p2 vdd 0 ota
xota2p2  vbp2 fo2p2 fo2p2 ib2p2 vdd 0 ota
xota3p2  vbp2 fo3p2 fo3p2 ib3p2 vdd 0 ota
cfo1p2   fo1p2 0 2p
cfo2p2   fo2p2 0 2p
cfo3p2   fo3p2 0 2p
