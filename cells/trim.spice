* ============================================================================
* trim.spice : sign-magnitude trim capacitor array
* ============================================================================
.subckt trim SUM VCMI VTRIM SGN B4 B3 B2 B1 B0
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* top plate
* The shared top plate follows the first integrator's branches: VCMI in
* phase 1, the summing node in phase 2.
xtop1  TOP  P1  VCMI  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xtop2  TOP  P2  SUM   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* phase lines
* UP sits on VTRIM in the delayed phase 2 and on VSS in the delayed phase 1,
* DN the other way round. Both float in the non-overlap, so a bottom plate
* never moves while its top plate floats.
xupp   UP    P2DB  VTRIM  VDD  sg13_lv_pmos  w=1u     l=0.13u
xupn   UP    P1D   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xdnp   DN    P1DB  VTRIM  VDD  sg13_lv_pmos  w=1u     l=0.13u
xdnn   DN    P2D   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u

* sign select
* LINE takes UP at sign 0, which moves VOUT up, and DN at sign 1.
xsgnp  SGNB  SGN   VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xsgnn  SGNB  SGN   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xsupn  LINE  SGNB  UP     VSS  sg13_lv_nmos  w=1u     l=0.13u
xsupp  LINE  SGN   UP     VDD  sg13_lv_pmos  w=1u     l=0.13u
xsdnn  LINE  SGN   DN     VSS  sg13_lv_nmos  w=1u     l=0.13u
xsdnp  LINE  SGNB  DN     VDD  sg13_lv_pmos  w=1u     l=0.13u

* bit B4, 16 units
* A set bit's bottom plate follows LINE through a static gate, and a zero
* bit's stays on VSS.
xnb4p  NB4   B4    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xnb4n  NB4   B4    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb4n  BOTB4 B4    LINE   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb4p  BOTB4 NB4   LINE   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xzb4   BOTB4 NB4   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcb4u1   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u2   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u3   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u4   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u5   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u6   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u7   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u8   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u9   TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u10  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u11  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u12  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u13  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u14  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u15  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u
xcb4u16  TOP    BOTB4  cap_cmim  w=1.145u  l=1.145u

* bit B3, 8 units
xnb3p  NB3   B3    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xnb3n  NB3   B3    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb3n  BOTB3 B3    LINE   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb3p  BOTB3 NB3   LINE   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xzb3   BOTB3 NB3   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcb3u1  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u2  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u3  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u4  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u5  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u6  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u7  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u8  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u

* bit B2, 4 units
xnb2p  NB2   B2    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xnb2n  NB2   B2    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb2n  BOTB2 B2    LINE   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb2p  BOTB2 NB2   LINE   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xzb2   BOTB2 NB2   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcb2u1  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u2  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u3  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u4  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u

* bit B1, 2 units
xnb1p  NB1   B1    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xnb1n  NB1   B1    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb1n  BOTB1 B1    LINE   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb1p  BOTB1 NB1   LINE   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xzb1   BOTB1 NB1   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcb1u1  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u
xcb1u2  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u

* bit B0, 1 unit
xnb0p  NB0   B0    VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xnb0n  NB0   B0    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb0n  BOTB0 B0    LINE   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xlb0p  BOTB0 NB0   LINE   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
xzb0   BOTB0 NB0   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xcb0u1  TOP    BOTB0  cap_cmim  w=1.145u  l=1.145u

.ends trim
