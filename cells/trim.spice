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

* not the other delayed phase
* NOP is low only in the delayed phase in which set bits return to VSS.
xnoppa  Pnop1  SGN   VDD    VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xnoppb  Pnop1  P2D   VDD    VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xnoppc  NOP    SGNB  Pnop1  VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xnoppd  NOP    P1D   Pnop1  VDD  sg13_lv_pmos  w=1.5u  l=0.13u
xnopna  NOP    SGN   Nnop1  VSS  sg13_lv_nmos  w=1u    l=0.13u
xnopnb  Nnop1  P2D   VSS    VSS  sg13_lv_nmos  w=1u    l=0.13u
xnopnc  NOP    SGNB  Nnop2  VSS  sg13_lv_nmos  w=1u    l=0.13u
xnopnd  Nnop2  P1D   VSS    VSS  sg13_lv_nmos  w=1u    l=0.13u

* bit B4, 16 units
* A set bit's bottom plate reaches VTRIM or VSS only through a switch that
* closes in a delayed phase, and floats in the non-overlap, so it never
* moves while the top plate floats. A zero bit's plate stays on VSS, since
* toggling its switch every phase costs simulation time and moves no charge.
xgb4pa   NB4    B4     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb4pb   NB4    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb4na   NB4    B4     Ngb4      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb4nb   Ngb4   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb4pa   LB4    B4     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb4pb   LB4    NOP    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb4na   LB4    B4     Nlb4      VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb4nb   Nlb4   NOP    VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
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
xlb3pa  LB3    B3     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb3pb  LB3    NOP    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb3na  LB3    B3     Nlb3      VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb3nb  Nlb3   NOP    VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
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
xlb2pa  LB2    B2     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb2pb  LB2    NOP    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb2na  LB2    B2     Nlb2      VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb2nb  Nlb2   NOP    VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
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
xlb1pa  LB1    B1     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb1pb  LB1    NOP    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb1na  LB1    B1     Nlb1      VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb1nb  Nlb1   NOP    VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xb1sp   BOTB1  NB1    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb1sn   BOTB1  LB1    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb1u1  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u
xcb1u2  TOP    BOTB1  cap_cmim  w=1.145u  l=1.145u

* bit B0, 1 unit
xgb0pa  NB0    B0     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb0pb  NB0    PH     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xgb0na  NB0    B0     Ngb0      VSS       sg13_lv_nmos  w=1u     l=0.13u
xgb0nb  Ngb0   PH     VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb0pa  LB0    B0     VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb0pb  LB0    NOP    VDD       VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xlb0na  LB0    B0     Nlb0      VSS       sg13_lv_nmos  w=1u     l=0.13u
xlb0nb  Nlb0   NOP    VSS       VSS       sg13_lv_nmos  w=1u     l=0.13u
xb0sp   BOTB0  NB0    VTRIM     VDD       sg13_lv_pmos  w=0.75u  l=0.13u
xb0sn   BOTB0  LB0    VSS       VSS       sg13_lv_nmos  w=0.5u   l=0.13u
xcb0u1  TOP    BOTB0  cap_cmim  w=1.145u  l=1.145u

* wire loads
cw1   TOP    VSS  5f
cw2   SGNB   VSS  5f
cw3   SELDN  VSS  5f
cw4   SELUP  VSS  5f
cw5   PH     VSS  5f
cw6   NOP    VSS  5f
cw7   NB4    VSS  5f
cw8   LB4    VSS  5f
cw9   BOTB4  VSS  5f
cw10  NB3    VSS  5f
cw11  LB3    VSS  5f
cw12  BOTB3  VSS  5f
cw13  NB2    VSS  5f
cw14  LB2    VSS  5f
cw15  BOTB2  VSS  5f
cw16  NB1    VSS  5f
cw17  LB1    VSS  5f
cw18  BOTB1  VSS  5f
cw19  NB0    VSS  5f
cw20  LB0    VSS  5f
cw21  BOTB0  VSS  5f
.ends trim
