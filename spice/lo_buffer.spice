* LO line buffers

.subckt lo_buffer vdd vss ip_in qp_in in_in qn_in ip qp in qn

* ip chain
XMNIP1 ip_1 ip_in vss vss sg13_lv_nmos w=0.8u l=0.15u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ L above minimum for matching
XMPIP1 ip_1 ip_in vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNIP2 ip_2 ip_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ taper about 2.5
XMPIP2 ip_2 ip_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNIP3 ip_3 ip_2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMPIP3 ip_3 ip_2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMNIP4 ip ip_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u $ drives about 0.11 pF of line and cells
XMPIP4 ip ip_3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* qp chain
XMNQP1 qp_1 qp_in vss vss sg13_lv_nmos w=0.8u l=0.15u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPQP1 qp_1 qp_in vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNQP2 qp_2 qp_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPQP2 qp_2 qp_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNQP3 qp_3 qp_2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMPQP3 qp_3 qp_2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMNQP4 qp qp_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
XMPQP4 qp qp_3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* in chain
XMNIN1 in_1 in_in vss vss sg13_lv_nmos w=0.8u l=0.15u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPIN1 in_1 in_in vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNIN2 in_2 in_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPIN2 in_2 in_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNIN3 in_3 in_2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMPIN3 in_3 in_2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMNIN4 in in_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
XMPIN4 in in_3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* qn chain
XMNQN1 qn_1 qn_in vss vss sg13_lv_nmos w=0.8u l=0.15u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPQN1 qn_1 qn_in vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNQN2 qn_2 qn_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPQN2 qn_2 qn_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNQN3 qn_3 qn_2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMPQN3 qn_3 qn_2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMNQN4 qn qn_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
XMPQN4 qn qn_3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* cross-coupled output pairs
XMNXIP in ip vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ a quarter of the last stage
XMPXIP in ip vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNXIN ip in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPXIN ip in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNXQP qn qp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPXQP qn qp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNXQN qp qn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPXQN qp qn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* estimated wire loads
XCWIP_2 ip_2 vss cparasitic c=3f
XCWQP_2 qp_2 vss cparasitic c=3f
XCWIN_2 in_2 vss cparasitic c=3f
XCWQN_2 qn_2 vss cparasitic c=3f
XCWIP_3 ip_3 vss cparasitic c=3f
XCWQP_3 qp_3 vss cparasitic c=3f
XCWIN_3 in_3 vss cparasitic c=3f
XCWQN_3 qn_3 vss cparasitic c=3f

.ends lo_buffer
