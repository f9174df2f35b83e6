* ==========================================================================
* tfd_lna.spice  schematic of the 2.44 GHz TFD LNA
* ==========================================================================
.subckt tfd_lna RFIN RFOUT VCC VSS

* --------------------------------------------------------------------------
* Input network
* --------------------------------------------------------------------------
* The snubber loads the input above the band. Without it, 150 fF more on
* Q1's emitter drives |S11| over 1 near 24 GHz at fast_cold.
XRSN   RFIN  sn    VSS   rppd w=10u l=1.67u
XCSN   sn    VSS   cap_cmim   w=6u l=6u
XLG    RFIN  ing   VSS   inductor2  w=12u s=2.1u d=220.8u nr_r=1 l1=5.121n r1=5.591
+                                   tcr1=3.796m
XCIN1  ing   b1    cap_cmim   w=50u l=50u
XCIN2  ing   b1    cap_cmim   w=50u l=50u
XCIN3  ing   b1    cap_cmim   w=50u l=50u
XCIN4  ing   b1    cap_cmim   w=50u l=50u
XCBE   b1    e1    cap_cmim   w=20u l=20u

* --------------------------------------------------------------------------
* Input device and cascode
* --------------------------------------------------------------------------
XQ1A   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1B   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1C   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1D   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1E   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1F   c1    b1    e1    VSS  npn13G2  Nx=10
XQ2A   out   vb2   c1    VSS  npn13G2  Nx=10
XQ2B   out   vb2   c1    VSS  npn13G2  Nx=10

* --------------------------------------------------------------------------
* Feedback transformer and follower
* --------------------------------------------------------------------------
* Primary LA at Q1's emitter, secondary LB at the follower, LC to ground.
XT1    e1    VSS   fb    VSS   inductor3  w=10u s=2.1u d=250u nr_r=2 l1=455.6p l2=2.341n
+                                   k=0.5263 r1=0.9976 r2=4.36 tcr1=3.705m tcr2=3.792m
XQ3A   c3    b3    fb    VSS  npn13G2  Nx=2
XQ3B   c3    b3    fb    VSS  npn13G2  Nx=2
XQ3C   c3    b3    fb    VSS  npn13G2  Nx=2
XQ3D   c3    b3    fb    VSS  npn13G2  Nx=2
XCC3   c1    b3    cap_cmim   w=36u l=36u
* The diode above RC3 holds V_CE3 a V_BE under VCC, so that V_CE3 stays under
* 1.5 V even when a supply step cuts the follower's current for a moment.
XQC3A  VCC   VCC   d3    VSS  npn13G2  Nx=1
XQC3B  VCC   VCC   d3    VSS  npn13G2  Nx=1
XQC3C  VCC   VCC   d3    VSS  npn13G2  Nx=1
XQC3D  VCC   VCC   d3    VSS  npn13G2  Nx=1
XRC3   d3    c3    VSS   rppd w=1u l=1.66u
XCD3A  c3    VSS   cap_cmim   w=40u l=40u
XCD3B  c3    VSS   cap_cmim   w=40u l=40u

* --------------------------------------------------------------------------
* Load and output
* --------------------------------------------------------------------------
* R_L is two halves of ten units in parallel. The servo senses the tap, so
* its input sits half the load's drop under VCC.
XRL01  VCC   tap   VSS   rppd w=2u l=5.4u
XRL02  VCC   tap   VSS   rppd w=2u l=5.4u
XRL03  VCC   tap   VSS   rppd w=2u l=5.4u
XRL04  VCC   tap   VSS   rppd w=2u l=5.4u
XRL05  VCC   tap   VSS   rppd w=2u l=5.4u
XRL06  VCC   tap   VSS   rppd w=2u l=5.4u
XRL07  VCC   tap   VSS   rppd w=2u l=5.4u
XRL08  VCC   tap   VSS   rppd w=2u l=5.4u
XRL09  VCC   tap   VSS   rppd w=2u l=5.4u
XRL10  VCC   tap   VSS   rppd w=2u l=5.4u
XRL11  tap   out   VSS   rppd w=2u l=5.4u
XRL12  tap   out   VSS   rppd w=2u l=5.4u
XRL13  tap   out   VSS   rppd w=2u l=5.4u
XRL14  tap   out   VSS   rppd w=2u l=5.4u
XRL15  tap   out   VSS   rppd w=2u l=5.4u
XRL16  tap   out   VSS   rppd w=2u l=5.4u
XRL17  tap   out   VSS   rppd w=2u l=5.4u
XRL18  tap   out   VSS   rppd w=2u l=5.4u
XRL19  tap   out   VSS   rppd w=2u l=5.4u
XRL20  tap   out   VSS   rppd w=2u l=5.4u
XCOUT1 out   RFOUT cap_cmim   w=50u l=50u
XCOUT2 out   RFOUT cap_cmim   w=50u l=50u
XCOUT3 out   RFOUT cap_cmim   w=50u l=50u
XCOUT4 out   RFOUT cap_cmim   w=50u l=50u

* --------------------------------------------------------------------------
* Winding capacitances
* --------------------------------------------------------------------------
* The lumped model's plate and fringe capacitances of the drawn windings,
* split to the port nodes. LC sits on VSS, so its share drops out.
CLGA   RFIN  VSS   85.83f
CLGB   ing   VSS   82.83f
CT1AB  e1    fb    17.49f
CT1A   e1    VSS   91.78f
CT1B   fb    VSS   67.61f

* --------------------------------------------------------------------------
* Reference core
* --------------------------------------------------------------------------
* rsil's +3100 ppm/K cancels the PTAT slope of delta V_BE, so the core's
* current is nearly flat over temperature.
XMPA   pg    pg    VCC   VCC  sg13_hv_pmos w=20u l=2u ng=1
XMPB   na    pg    VCC   VCC  sg13_hv_pmos w=20u l=2u ng=1
XQA1   na    na    VSS   VSS  npn13G2  Nx=1
XQA2   na    na    VSS   VSS  npn13G2  Nx=1
XQA3   na    na    VSS   VSS  npn13G2  Nx=1
XQA4   na    na    VSS   VSS  npn13G2  Nx=1
XQB1   pg    na    eb    VSS  npn13G2  Nx=4
XQB2   pg    na    eb    VSS  npn13G2  Nx=4
XQB3   pg    na    eb    VSS  npn13G2  Nx=4
XQB4   pg    na    eb    VSS  npn13G2  Nx=4
XQB5   pg    na    eb    VSS  npn13G2  Nx=4
XQB6   pg    na    eb    VSS  npn13G2  Nx=4
XQB7   pg    na    eb    VSS  npn13G2  Nx=4
XQB8   pg    na    eb    VSS  npn13G2  Nx=4
XR1    eb    VSS   VSS   rsil w=0.5u l=440u

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
XRSU   VCC   su    VSS   rppd w=0.5u l=389u
XQSU1  su    na    VSS   VSS  npn13G2  Nx=2
XQSU2  su    na    VSS   VSS  npn13G2  Nx=2
XQSU3  su    na    VSS   VSS  npn13G2  Nx=2
XQSU4  su    na    VSS   VSS  npn13G2  Nx=2
XMSU   pg    su    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1

* --------------------------------------------------------------------------
* Sinks
* --------------------------------------------------------------------------
XMPX   nx    pg    VCC   VCC  sg13_hv_pmos w=20u l=2u ng=1
XMNX   nx    nx    VSS   VSS  sg13_hv_nmos w=8u l=4u ng=2
XMNR   rm    nx    VSS   VSS  sg13_hv_nmos w=12u l=4u ng=3
XMNT   et    nx    VSS   VSS  sg13_hv_nmos w=8u l=4u ng=2
XMNS   vm    nx    VSS   VSS  sg13_hv_nmos w=8u l=4u ng=2

* --------------------------------------------------------------------------
* Collector-current servo
* --------------------------------------------------------------------------
* The reference drop is 31 load units in series carrying a sink current, so
* I_C1 is 310 times that current whatever beta and the HBT areas do.
XRM01  VCC   m01   VSS   rppd w=2u l=5.4u
XRM02  m01   m02   VSS   rppd w=2u l=5.4u
XRM03  m02   m03   VSS   rppd w=2u l=5.4u
XRM04  m03   m04   VSS   rppd w=2u l=5.4u
XRM05  m04   m05   VSS   rppd w=2u l=5.4u
XRM06  m05   m06   VSS   rppd w=2u l=5.4u
XRM07  m06   m07   VSS   rppd w=2u l=5.4u
XRM08  m07   m08   VSS   rppd w=2u l=5.4u
XRM09  m08   m09   VSS   rppd w=2u l=5.4u
XRM10  m09   m10   VSS   rppd w=2u l=5.4u
XRM11  m10   m11   VSS   rppd w=2u l=5.4u
XRM12  m11   m12   VSS   rppd w=2u l=5.4u
XRM13  m12   m13   VSS   rppd w=2u l=5.4u
XRM14  m13   m14   VSS   rppd w=2u l=5.4u
XRM15  m14   m15   VSS   rppd w=2u l=5.4u
XRM16  m15   m16   VSS   rppd w=2u l=5.4u
XRM17  m16   m17   VSS   rppd w=2u l=5.4u
XRM18  m17   m18   VSS   rppd w=2u l=5.4u
XRM19  m18   m19   VSS   rppd w=2u l=5.4u
XRM20  m19   m20   VSS   rppd w=2u l=5.4u
XRM21  m20   m21   VSS   rppd w=2u l=5.4u
XRM22  m21   m22   VSS   rppd w=2u l=5.4u
XRM23  m22   m23   VSS   rppd w=2u l=5.4u
XRM24  m23   m24   VSS   rppd w=2u l=5.4u
XRM25  m24   m25   VSS   rppd w=2u l=5.4u
XRM26  m25   m26   VSS   rppd w=2u l=5.4u
XRM27  m26   m27   VSS   rppd w=2u l=5.4u
XRM28  m27   m28   VSS   rppd w=2u l=5.4u
XRM29  m28   m29   VSS   rppd w=2u l=5.4u
XRM30  m29   m30   VSS   rppd w=2u l=5.4u
XRM31  m30   rm   VSS   rppd w=2u l=5.4u
XRF    tap   os    VSS   rppd w=0.5u l=79u
XCF    os    VCC   cap_cmim   w=10u l=10u
XCM    rm    VCC   cap_cmim   w=10u l=10u
XQEA1  eo    os    ea    VSS  npn13G2  Nx=1
XQEA2  eo    os    ea    VSS  npn13G2  Nx=1
XQEB1  mb    rm    eb2   VSS  npn13G2  Nx=1
XQEB2  mb    rm    eb2   VSS  npn13G2  Nx=1
XRDA   ea    et    VSS   rppd w=0.5u l=100u
XRDB   eb2   et    VSS   rppd w=0.5u l=100u
XMLB   mb    mb    VCC   VCC  sg13_hv_pmos w=40u l=2u ng=2
XMLA   eo    mb    VCC   VCC  sg13_hv_pmos w=40u l=2u ng=2
* The loop is compensated from MP1's gate to its drain, which splits the
* poles of eo and n1. A gate capacitor to VCC held MP1 off for 4 to 8 us
* after the supply ramp while the pair's tail slewed it.
XCC1   eo    n1    cap_cmim   w=80u l=80u
XMP1   n1    eo    VCC   VCC  sg13_hv_pmos w=80u l=1u ng=4
XRS    n1    VSS   VSS   rppd w=0.5u l=40u
XRB1   n1    b1    VSS   rppd w=1u l=7.47u
XCN1A  n1    VSS   cap_cmim   w=28u l=28u

* --------------------------------------------------------------------------
* Cascode base
* --------------------------------------------------------------------------
* VB2 is QM's V_BE plus a constant drop, the flat sink current across RA, so
* V_CE1 holds near 0.5 V while VCC and temperature move.
XRV    VCC   vb2   VSS   rppd w=1u l=62u
XQM    vb2   vm    VSS   VSS  npn13G2  Nx=1
XRA    vb2   vm    VSS   rppd w=0.5u l=129u
XCVB2A vb2   VSS   cap_cmim   w=40u l=40u
XCVB2B vb2   VSS   cap_cmim   w=40u l=40u

* --------------------------------------------------------------------------
* Replica of Q3
* --------------------------------------------------------------------------
XMP3   n3    pg    VCC   VCC  sg13_hv_pmos w=300u l=2u ng=15
XQR3A  n3    rb3   er3   VSS  npn13G2  Nx=1
XQR3B  n3    rb3   er3   VSS  npn13G2  Nx=1
XQR3C  n3    rb3   er3   VSS  npn13G2  Nx=1
XQR3D  n3    rb3   er3   VSS  npn13G2  Nx=1
XRE3   er3   VSS   VSS  rppd w=20u l=0.885u
XRB3A  n3    r3a   VSS  rppd w=1u l=7.47u
XRB3B  r3a   r3b   VSS  rppd w=1u l=7.47u
XRB3C  r3b   r3c   VSS  rppd w=1u l=7.47u
XRB3D  r3c   r3d   VSS  rppd w=1u l=7.47u
XRB3E  r3d   b3    VSS  rppd w=1u l=7.47u
XRR3A  n3    s3a   VSS  rppd w=1u l=7.47u
XRR3B  s3a   s3b   VSS  rppd w=1u l=7.47u
XRR3C  s3b   s3c   VSS  rppd w=1u l=7.47u
XRR3D  s3c   s3d   VSS  rppd w=1u l=7.47u
XRR3E  s3d   s3e   VSS  rppd w=1u l=7.47u
XRR3F  s3e   s3f   VSS  rppd w=1u l=7.47u
XRR3G  s3f   s3g   VSS  rppd w=1u l=7.47u
XRR3H  s3g   s3h   VSS  rppd w=1u l=7.47u
XRR3I  s3h   s3i   VSS  rppd w=1u l=7.47u
XRR3J  s3i   rb3   VSS  rppd w=1u l=7.47u
XCN3A  n3    VSS   cap_cmim   w=40u l=40u
XCN3B  n3    VSS   cap_cmim   w=40u l=40u

.ends tfd_lna
