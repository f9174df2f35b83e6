* ==========================================================================
* op_study_tiny.spice  small LNA stand-in for the study edits
* ==========================================================================
.subckt helper a b
R1     a     b     1k
.ends helper

.subckt tfd_lna RFIN RFOUT VCC VSS
* Input
XLG    RFIN  b1    VSS   inductor2  l1=4.38n r1=6.71
XCBE   b1    e1    cap_cmim   w=24.6u l=24.6u
XQ1A   c1    b1    e1    VSS  npn13G2  Nx=10
XQ1B   c1    b1    e1    VSS  npn13G2  Nx=10

* Feedback, its tag parameter carries the text e1
XT1    e1    VSS   fb    VSS   inductor3  l1=0.45n l2=3.90n k=0.53
+                                   tag=e1 r1=1.38
CT1A   e1    VSS   10f

* Load and bias
XRL    VCC   RFOUT VSS   rppd w=10u l=5.7u
XMP1   c1    pg    VCC   VCC  sg13_hv_pmos w=2u l=2u ng=1
XH1    pg    VSS   helper
.ends tfd_lna
