* ==========================================================================
* tfd_lna.spice  schematic of the 2.44 GHz TFD LNA
* ==========================================================================
.subckt tfd_lna RFIN RFOUT VCC VSS

* --------------------------------------------------------------------------
* Input network
* --------------------------------------------------------------------------
XLG    RFIN  ing   VSS   inductor2  l1=4.38n r1=6.71 tcr1=0
XCIN1  ing   b1    cap_cmim   w=50u l=50u
XCIN2  ing   b1    cap_cmim   w=50u l=50u
XCIN3  ing   b1    cap_cmim   w=50u l=50u
XCIN4  ing   b1    cap_cmim   w=50u l=50u
XCBE   b1    e1    cap_cmim   w=24.6u l=24.6u

* --------------------------------------------------------------------------
* Input device and cascode
* --------------------------------------------------------------------------
XQ1A   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1B   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1C   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1D   c1    b1    e1    VSS  npn13G2  Nx=10
XQ2A   out   vb2   c1    VSS  npn13G2  Nx=10
XQ2B   out   vb2   c1    VSS  npn13G2  Nx=10

* --------------------------------------------------------------------------
* Feedback transformer and follower
* --------------------------------------------------------------------------
* Primary LA at Q1's emitter, secondary LB at the follower, LC to ground.
* The winding resistances of T1 and LG are held at their 27 degC values
* (tcr1=0 tcr2=0), as when this point was sized. With the metals' own
* coefficients, signoff sim gives S21 11.77 dB at slow_hot and a supply
* current of 5.89 mA at fast_cold, because T1's primary also degenerates
* Q1 and the replica does not see it. The next operating point takes
* drawn windings with their coefficients.
XT1    e1    VSS   fb    VSS   inductor3  l1=0.45n l2=3.90n k=0.53 r1=1.38 r2=7.48
+                                   tcr1=0 tcr2=0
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
XRL    VCC   out   VSS   rppd w=10u l=5.7u
XCOUT1 out   RFOUT cap_cmim   w=50u l=50u
XCOUT2 out   RFOUT cap_cmim   w=50u l=50u
XCOUT3 out   RFOUT cap_cmim   w=50u l=50u
XCOUT4 out   RFOUT cap_cmim   w=50u l=50u

* --------------------------------------------------------------------------
* Winding capacitance estimates
* --------------------------------------------------------------------------
* Estimates for windings of these sizes. They stay until the drawn windings
* give their own values.
CLGA   RFIN  VSS   75f
CLGB   ing   VSS   75f
CT1AB  e1    fb    25f
CT1A   e1    VSS   10f
CT1B   fb    VSS   30f

* --------------------------------------------------------------------------
* Reference core
* --------------------------------------------------------------------------
* rsil's +3100 ppm/K cancels the PTAT slope of delta V_BE, so the core's
* current is nearly flat over temperature.
XMPA   pg    pg    VCC   VCC  sg13_hv_pmos w=20u l=2u ng=1
XMPB   na    pg    VCC   VCC  sg13_hv_pmos w=20u l=2u ng=1
XQA    na    na    VSS   VSS  npn13G2  Nx=1
XQB1   pg    na    eb    VSS  npn13G2  Nx=1
XQB2   pg    na    eb    VSS  npn13G2  Nx=1
XQB3   pg    na    eb    VSS  npn13G2  Nx=1
XQB4   pg    na    eb    VSS  npn13G2  Nx=1
XQB5   pg    na    eb    VSS  npn13G2  Nx=1
XQB6   pg    na    eb    VSS  npn13G2  Nx=1
XQB7   pg    na    eb    VSS  npn13G2  Nx=1
XQB8   pg    na    eb    VSS  npn13G2  Nx=1
XR1    eb    VSS   VSS   rsil w=0.5u l=440u

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
XRSU   VCC   su    VSS   rppd w=0.5u l=389u
XQSU1  su    na    VSS   VSS  npn13G2  Nx=1
XQSU2  su    na    VSS   VSS  npn13G2  Nx=1
XMSU   pg    su    VSS   VSS  sg13_hv_nmos w=2u l=1u ng=1

* --------------------------------------------------------------------------
* Cascode base
* --------------------------------------------------------------------------
* RD is rppd, so the flat core current drops a nearly constant voltage across
* it. The diode stack above the sink takes a V_BE off its V_CE, which would
* otherwise be all of VB2 and pass 1.5 V at 1.89 V.
XRD    VCC   vb2   VSS   rppd w=0.5u l=16.7u
XQD1   vb2   vb2   sd    VSS  npn13G2  Nx=1
XQD2   vb2   vb2   sd    VSS  npn13G2  Nx=1
XQD3   vb2   vb2   sd    VSS  npn13G2  Nx=1
XQD4   vb2   vb2   sd    VSS  npn13G2  Nx=1
XQS1   sd    na    VSS   VSS  npn13G2  Nx=1
XQS2   sd    na    VSS   VSS  npn13G2  Nx=1
XQS3   sd    na    VSS   VSS  npn13G2  Nx=1
XQS4   sd    na    VSS   VSS  npn13G2  Nx=1
XCVB2A vb2   VSS   cap_cmim   w=40u l=40u
XCVB2B vb2   VSS   cap_cmim   w=40u l=40u

* --------------------------------------------------------------------------
* Replica of Q1
* --------------------------------------------------------------------------
* The replica's base sees ten times R_B at a tenth of Q1's base current, so
* both base drops match and I_C1 does not follow beta.
XMP1   n1    pg    VCC   VCC  sg13_hv_pmos w=900u l=2u ng=45
XQR1A  n1    rb1   er1   VSS  npn13G2  Nx=1
XQR1B  n1    rb1   er1   VSS  npn13G2  Nx=1
XQR1C  n1    rb1   er1   VSS  npn13G2  Nx=1
XQR1D  n1    rb1   er1   VSS  npn13G2  Nx=1
XRE1   er1   VSS   VSS  rppd w=20u l=0.79u
XRB1   n1    b1    VSS  rppd w=1u l=7.47u
XRR1A  n1    r1a   VSS  rppd w=1u l=7.47u
XRR1B  r1a   r1b   VSS  rppd w=1u l=7.47u
XRR1C  r1b   r1c   VSS  rppd w=1u l=7.47u
XRR1D  r1c   r1d   VSS  rppd w=1u l=7.47u
XRR1E  r1d   r1e   VSS  rppd w=1u l=7.47u
XRR1F  r1e   r1f   VSS  rppd w=1u l=7.47u
XRR1G  r1f   r1g   VSS  rppd w=1u l=7.47u
XRR1H  r1g   r1h   VSS  rppd w=1u l=7.47u
XRR1I  r1h   r1i   VSS  rppd w=1u l=7.47u
XRR1J  r1i   rb1   VSS  rppd w=1u l=7.47u
XCN1A  n1    VSS   cap_cmim   w=40u l=40u
XCN1B  n1    VSS   cap_cmim   w=40u l=40u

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
