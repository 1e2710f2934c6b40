* bias_gen with longer devices, odd finger counts and five wider resistor segments, for the layout generator
.subckt bias_gen vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]
XMP1 p1 p1 vddb vddb sg13_lv_pmos w=5u l=16u ng=1
XMP2A n1 p1 rp vddb sg13_lv_pmos w=10u l=16u ng=2
XMP2B n1 p1 rp vddb sg13_lv_pmos w=10u l=16u ng=2
XMN1 n1 n1 vss vss sg13_lv_nmos w=1.4u l=8u ng=7
XMN2 p1 n1 vss vss sg13_lv_nmos w=1.4u l=8u ng=7
XMS1 s1 vss vddb vddb sg13_lv_pmos w=0.3u l=16u ng=1
XMS2 p1 s1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMS3 s1 n1 vss vss sg13_lv_nmos w=1u l=1u ng=1
XMD0 vbm n1 vss vss sg13_lv_nmos w=5u l=8u ng=25
XMD1 t0 n1 vss vss sg13_lv_nmos w=0.2u l=8u ng=1
XMW1 vbm trim[0] t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 t1 n1 vss vss sg13_lv_nmos w=0.4u l=8u ng=2
XMW2 vbm trim[1] t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3 t2 n1 vss vss sg13_lv_nmos w=0.8u l=8u ng=4
XMW3 vbm trim[2] t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4 t3 n1 vss vss sg13_lv_nmos w=1.6u l=8u ng=8
XMW4 vbm trim[3] t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR vbm vbm vddb vddb sg13_lv_pmos w=12u l=2u ng=4
XMP3 vbn p1 vddb vddb sg13_lv_pmos w=3u l=16u ng=1
XMRN vbn vbn vss vss sg13_lv_nmos w=0.24u l=0.5u ng=1
XMN3 vbp n1 vss vss sg13_lv_nmos w=0.4u l=8u ng=2
XMRP vbp vbp vddb vddb sg13_lv_pmos w=0.36u l=0.5u ng=2
XR1 vddb r1 vss rppd w=1u l=30u
XR2 r1 r2 vss rppd w=1u l=30u
XR3 r2 r3 vss rppd w=1u l=30u
XR4 r3 r4 vss rppd w=1u l=30u
XR5 r4 rp vss rppd w=1u l=30u
.ends bias_gen
