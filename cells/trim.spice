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

* phase select
* The sign picks the phase in which set bits sit on VTRIM: phase 2 moves
* VOUT up (sign 0), phase 1 moves it down (sign 1).
xsgnp  SGNB   SGN    VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xsgnn  SGNB   SGN    VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u
xdnpa  SELDN  SGN    VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xdnpb  SELDN  P1D    VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xdnna  SELDN  SGN    Ndn  VSS  sg13_lv_nmos  w=1u     l=0.13u
xdnnb  Ndn    P1D    VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u
xuppa  SELUP  SGNB   VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xuppb  SELUP  P2D    VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xupna  SELUP  SGNB   Nup  VSS  sg13_lv_nmos  w=1u     l=0.13u
xupnb  Nup    P2D    VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u
xphpa  PH     SELDN  VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xphpb  PH     SELUP  VDD  VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xphna  PH     SELDN  Nph  VSS  sg13_lv_nmos  w=1u     l=0.13u
xphnb  Nph    SELUP  VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u

* bit B4, 16 units
xgb4pa  NB4   B4  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb4pb  NB4   PH  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb4na  NB4   B4  Ngb4  VSS  sg13_lv_nmos  w=1u     l=0.13u
xgb4nb  Ngb4  PH  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
* bottom-plate driver on the VTRIM rail
xb4dp    BOTB4  NB4    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb4dn    BOTB4  NB4    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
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
xgb3pa  NB3   B3  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb3pb  NB3   PH  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb3na  NB3   B3  Ngb3  VSS  sg13_lv_nmos  w=1u     l=0.13u
xgb3nb  Ngb3  PH  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
* bottom-plate driver on the VTRIM rail
xb3dp   BOTB3  NB3    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb3dn   BOTB3  NB3    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb3u1  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u2  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u3  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u4  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u5  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u6  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u7  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u8  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u

* bit B2, 4 units
xgb2pa  NB2   B2  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb2pb  NB2   PH  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb2na  NB2   B2  Ngb2  VSS  sg13_lv_nmos  w=1u     l=0.13u
xgb2nb  Ngb2  PH  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
* bottom-plate driver on the VTRIM rail
xb2dp   BOTB2  NB2    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb2dn   BOTB2  NB2    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb2u1  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u2  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u3  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u4  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u

* bit B1, 2 units
xgb1pa  NB1   B1  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb1pb  NB1   PH  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb1na  NB1   B1  Ngb1  VSS  sg13_lv_nmos  w=1u     l=0.13u
xgb1nb  Ngb1  PH  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
* bottom-plate driver on the VTRIM rail
xb1dp   BOTB1  NB1    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb1dn   BOTB1  NB1    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb1u1  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u
xcb1u2  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u

* bit B0, 1 unit
xgb0pa  NB0   B0  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb0pb  NB0   PH  VDD   VDD  sg13_lv_pmos  w=0.75u  l=0.13u
xgb0na  NB0   B0  Ngb0  VSS  sg13_lv_nmos  w=1u     l=0.13u
xgb0nb  Ngb0  PH  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
* bottom-plate driver on the VTRIM rail
xb0dp   BOTB0  NB0    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb0dn   BOTB0  NB0    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb0u1  TOP    BOTB0  cap_cmim  w=1.145u  l=1.145u

* wire loads
cw1   TOP    VSS  5f
cw2   SGNB   VSS  5f
cw3   SELDN  VSS  5f
cw4   SELUP  VSS  5f
cw5   PH     VSS  5f
cw6   NB4    VSS  5f
cw7   NB3    VSS  5f
cw8   NB2    VSS  5f
cw9   NB1    VSS  5f
cw10  NB0    VSS  5f
cw11  BOTB4  VSS  5f
cw12  BOTB3  VSS  5f
cw13  BOTB2  VSS  5f
cw14  BOTB1  VSS  5f
cw15  BOTB0  VSS  5f
.ends trim
