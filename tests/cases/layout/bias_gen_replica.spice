* bias_gen of the line driver as mast size bias writes it, with MRN at 0.42 by 0.7 um as MN4, for the
* layout generator's tests
.subckt bias_gen vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]
XMP1 p1 p1 vddb vddb sg13_lv_pmos w=2.19u l=8u ng=1
XMP2A n1 p1 rp vddb sg13_lv_pmos w=4.38u l=8u ng=2
XMP2B n1 p1 rp vddb sg13_lv_pmos w=4.38u l=8u ng=2
XMN1 n1 n1 vss vss sg13_lv_nmos w=1.14u l=4u ng=6
XMN2 p1 n1 vss vss sg13_lv_nmos w=1.14u l=4u ng=6
XMS1 s1 vss vddb vddb sg13_lv_pmos w=0.3u l=16u ng=1
XMS2 p1 s1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMS3 s1 n1 vss vss sg13_lv_nmos w=1u l=1u ng=1
XMD0 vbm n1 vss vss sg13_lv_nmos w=3.23u l=4u ng=17
XMD1 t0 n1 vss vss sg13_lv_nmos w=0.19u l=4u ng=1
XMW1 vbm trim[0] t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 t1 n1 vss vss sg13_lv_nmos w=0.38u l=4u ng=2
XMW2 vbm trim[1] t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3 t2 n1 vss vss sg13_lv_nmos w=0.76u l=4u ng=4
XMW3 vbm trim[2] t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4 t3 n1 vss vss sg13_lv_nmos w=1.52u l=4u ng=8
XMW4 vbm trim[3] t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR vbm vbm vddb vddb sg13_lv_pmos w=7.12u l=2u ng=2
XMP3 vbn p1 vddb vddb sg13_lv_pmos w=4.56u l=8u ng=1
XMRN vbn vbn rn vss sg13_lv_nmos w=0.42u l=0.7u ng=1
XMN3 vbp n1 vss vss sg13_lv_nmos w=0.58u l=4u ng=1
XMRP vbp vbp vddb vddb sg13_lv_pmos w=0.18u l=0.35u ng=1
XR1 vddb r1 vss rppd w=0.5u l=18.24u
XR2 r1 r2 vss rppd w=0.5u l=18.24u
XR3 r2 r3 vss rppd w=0.5u l=18.24u
XR4 r3 r4 vss rppd w=0.5u l=18.24u
XR5 r4 r5 vss rppd w=0.5u l=18.24u
XR6 r5 r6 vss rppd w=0.5u l=18.24u
XR7 r6 r7 vss rppd w=0.5u l=18.24u
XR8 r7 r8 vss rppd w=0.5u l=18.24u
XR9 r8 r9 vss rppd w=0.5u l=18.24u
XR10 r9 rp vss rppd w=0.5u l=18.24u
XRN1 rn rn1 vss rppd w=0.5u l=13.42u
XRN2 rn1 rn2 vss rppd w=0.5u l=13.42u
XRN3 rn2 vss vss rppd w=0.5u l=13.42u
.ends bias_gen
