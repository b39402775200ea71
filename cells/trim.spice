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
* The sign picks the delayed phase in which set bits sit on VTRIM: phase 2
* moves VOUT up (sign 0), phase 1 moves it down (sign 1).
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

* neither delayed phase, which is the non-overlap
xidlepa  Pidle  P1D  VDD    VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xidlepb  IDLE   P2D  Pidle  VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xidlena  IDLE   P1D  VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xidlenb  IDLE   P2D  VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* bit B4, 16 units
* The bottom plate reaches VTRIM or VSS only through a switch that closes in
* a delayed phase, and floats in the non-overlap, so it never moves while
* the top plate floats.
xgb4pa   NB4    B4     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb4pb   NB4    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb4na   NB4    B4     Ngb4      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb4nb   Ngb4   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xhb4p    HB4    NB4    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xhb4n    HB4    NB4    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb4pa   Plb4   IDLE   VDD       VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb4pb   LB4    HB4    Plb4      VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb4na   LB4    IDLE   VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb4nb   LB4    HB4    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xb4sp    BOTB4  NB4    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb4sn    BOTB4  LB4    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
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
xgb3pa  NB3    B3     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb3pb  NB3    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb3na  NB3    B3     Ngb3      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb3nb  Ngb3   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xhb3p   HB3    NB3    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xhb3n   HB3    NB3    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb3pa  Plb3   IDLE   VDD       VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb3pb  LB3    HB3    Plb3      VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb3na  LB3    IDLE   VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb3nb  LB3    HB3    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xb3sp   BOTB3  NB3    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb3sn   BOTB3  LB3    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb3u1  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u2  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u3  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u4  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u5  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u6  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u7  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u
xcb3u8  TOP    BOTB3  cap_cmim  w=1.145u  l=1.145u

* bit B2, 4 units
xgb2pa  NB2    B2     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb2pb  NB2    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb2na  NB2    B2     Ngb2      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb2nb  Ngb2   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xhb2p   HB2    NB2    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xhb2n   HB2    NB2    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb2pa  Plb2   IDLE   VDD       VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb2pb  LB2    HB2    Plb2      VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb2na  LB2    IDLE   VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb2nb  LB2    HB2    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xb2sp   BOTB2  NB2    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb2sn   BOTB2  LB2    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb2u1  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u2  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u3  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u
xcb2u4  TOP    BOTB2  cap_cmim  w=1.145u  l=1.145u

* bit B1, 2 units
xgb1pa  NB1    B1     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb1pb  NB1    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb1na  NB1    B1     Ngb1      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb1nb  Ngb1   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xhb1p   HB1    NB1    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xhb1n   HB1    NB1    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb1pa  Plb1   IDLE   VDD       VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb1pb  LB1    HB1    Plb1      VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb1na  LB1    IDLE   VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb1nb  LB1    HB1    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xb1sp   BOTB1  NB1    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb1sn   BOTB1  LB1    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb1u1  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u
xcb1u2  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u

* bit B0, 1 unit
xgb0pa  NB0    B0     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb0pb  NB0    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb0na  NB0    B0     Ngb0      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb0nb  Ngb0   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xhb0p   HB0    NB0    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xhb0n   HB0    NB0    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb0pa  Plb0   IDLE   VDD       VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb0pb  LB0    HB0    Plb0      VDD       sg13_lv_pmos  w=1.5u   l=0.13u
xlb0na  LB0    IDLE   VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xlb0nb  LB0    HB0    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xb0sp   BOTB0  NB0    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb0sn   BOTB0  LB0    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb0u1  TOP    BOTB0  cap_cmim  w=1.145u  l=1.145u

* wire loads
cw1   TOP    VSS  5f
cw2   SGNB   VSS  5f
cw3   SELDN  VSS  5f
cw4   SELUP  VSS  5f
cw5   PH     VSS  5f
cw6   IDLE   VSS  5f
cw7   NB4    VSS  5f
cw8   HB4    VSS  5f
cw9   LB4    VSS  5f
cw10  BOTB4  VSS  5f
cw11  NB3    VSS  5f
cw12  HB3    VSS  5f
cw13  LB3    VSS  5f
cw14  BOTB3  VSS  5f
cw15  NB2    VSS  5f
cw16  HB2    VSS  5f
cw17  LB2    VSS  5f
cw18  BOTB2  VSS  5f
cw19  NB1    VSS  5f
cw20  HB1    VSS  5f
cw21  LB1    VSS  5f
cw22  BOTB1  VSS  5f
cw23  NB0    VSS  5f
cw24  HB0    VSS  5f
cw25  LB0    VSS  5f
cw26  BOTB0  VSS  5f
.ends trim
