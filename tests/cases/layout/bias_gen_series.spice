* bias_gen with a series core resistor of rppd and rsil segments and the wide core of -core 12, for the layout generator's tests
.subckt bias_gen vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]
XMP1 p1 p1 vddb vddb sg13_lv_pmos w=2.21u l=8u ng=1
XMP2A n1 p1 rp vddb sg13_lv_pmos w=4.42u l=8u ng=2
XMP2B n1 p1 rp vddb sg13_lv_pmos w=4.42u l=8u ng=2
XMN1 n1 n1 vss vss sg13_lv_nmos w=2.28u l=8u ng=12
XMN2 p1 n1 vss vss sg13_lv_nmos w=2.28u l=8u ng=12
XMS1 s1 vss vddb vddb sg13_lv_pmos w=0.3u l=16u ng=1
XMS2 p1 s1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMS3 s1 n1 vss vss sg13_lv_nmos w=1u l=1u ng=1
XMD0 vbm n1 vss vss sg13_lv_nmos w=3.23u l=8u ng=17
XMD1 t0 n1 vss vss sg13_lv_nmos w=0.19u l=8u ng=1
XMW1 vbm trim[0] t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 t1 n1 vss vss sg13_lv_nmos w=0.38u l=8u ng=2
XMW2 vbm trim[1] t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3 t2 n1 vss vss sg13_lv_nmos w=0.76u l=8u ng=4
XMW3 vbm trim[2] t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4 t3 n1 vss vss sg13_lv_nmos w=1.52u l=8u ng=8
XMW4 vbm trim[3] t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR vbm vbm vddb vddb sg13_lv_pmos w=3.58u l=2u ng=1
XMP3 vbn p1 vddb vddb sg13_lv_pmos w=4.6u l=8u ng=1
XMRN vbn vbn rn vss sg13_lv_nmos w=0.42u l=1u ng=1
XMN3 vbp n1 vss vss sg13_lv_nmos w=1.16u l=8u ng=1
XMRP vbp vbp vddb vddb sg13_lv_pmos w=0.18u l=0.35u ng=1
XRN1 rn rn1 vss rppd w=0.5u l=13.49u
XRN2 rn1 rn2 vss rppd w=0.5u l=13.49u
XRN3 rn2 vss vss rppd w=0.5u l=13.49u
XR1 vddb r1 vss rppd w=0.5u l=18.02u
XR2 r1 r2 vss rppd w=0.5u l=18.02u
XR3 r2 r3 vss rsil w=0.5u l=18.61u
XR4 r3 r4 vss rsil w=0.5u l=18.61u
XR5 r4 r5 vss rsil w=0.5u l=18.61u
XR6 r5 r6 vss rsil w=0.5u l=18.61u
XR7 r6 r7 vss rsil w=0.5u l=18.61u
XR8 r7 r8 vss rsil w=0.5u l=18.61u
XR9 r8 r9 vss rsil w=0.5u l=18.61u
XR10 r9 r10 vss rsil w=0.5u l=18.61u
XR11 r10 r11 vss rsil w=0.5u l=18.61u
XR12 r11 r12 vss rsil w=0.5u l=18.61u
XR13 r12 r13 vss rsil w=0.5u l=18.61u
XR14 r13 r14 vss rsil w=0.5u l=18.61u
XR15 r14 r15 vss rsil w=0.5u l=18.61u
XR16 r15 r16 vss rsil w=0.5u l=18.61u
XR17 r16 r17 vss rsil w=0.5u l=18.61u
XR18 r17 r18 vss rsil w=0.5u l=18.61u
XR19 r18 r19 vss rsil w=0.5u l=18.61u
XR20 r19 r20 vss rsil w=0.5u l=18.61u
XR21 r20 r21 vss rsil w=0.5u l=18.61u
XR22 r21 r22 vss rsil w=0.5u l=18.61u
XR23 r22 r23 vss rsil w=0.5u l=18.61u
XR24 r23 r24 vss rsil w=0.5u l=18.61u
XR25 r24 r25 vss rsil w=0.5u l=18.61u
XR26 r25 r26 vss rsil w=0.5u l=18.61u
XR27 r26 r27 vss rsil w=0.5u l=18.61u
XR28 r27 r28 vss rsil w=0.5u l=18.61u
XR29 r28 r29 vss rsil w=0.5u l=18.61u
XR30 r29 r30 vss rsil w=0.5u l=18.61u
XR31 r30 r31 vss rsil w=0.5u l=18.61u
XR32 r31 r32 vss rsil w=0.5u l=18.61u
XR33 r32 r33 vss rsil w=0.5u l=18.61u
XR34 r33 r34 vss rsil w=0.5u l=18.61u
XR35 r34 r35 vss rsil w=0.5u l=18.61u
XR36 r35 r36 vss rsil w=0.5u l=18.61u
XR37 r36 r37 vss rsil w=0.5u l=18.61u
XR38 r37 r38 vss rsil w=0.5u l=18.61u
XR39 r38 r39 vss rsil w=0.5u l=18.61u
XR40 r39 rp vss rsil w=0.5u l=18.61u
.ends bias_gen
