* Sign-bit phase selector

.subckt phase_selector vdd vss lo0 lo90 lo180 lo270 sign_i sign_q ip qp in qn

* sign complements
XMNSI sign_i_n sign_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static path, minimum length is enough
XMPSI sign_i_n sign_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSQ sign_q_n sign_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSQ sign_q_n sign_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one-hot decode, c1 to c4 for sign states 00 10 01 11
* c1 to c4 each drive eight select gates and set the NAND2 pull-down strength, so they are driven hard.
XMNDA1 c1_n sign_i_n c1_m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the wide select inverter
XMNDB1 c1_m sign_q_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDT1 c1_n sign_q c1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the stack node up while the lower device is off, so sign edges cannot kick it below vss
XMPDA1 c1_n sign_i_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPDB1 c1_n sign_q_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDC1 c1 c1_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ settles within an LO period at slow
XMPDC1 c1 c1_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNDA2 c2_n sign_i c2_m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDB2 c2_m sign_q_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDT2 c2_n sign_q c2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDA2 c2_n sign_i vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPDB2 c2_n sign_q_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDC2 c2 c2_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDC2 c2 c2_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNDA3 c3_n sign_i_n c3_m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDB3 c3_m sign_q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDT3 c3_n sign_q_n c3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDA3 c3_n sign_i_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPDB3 c3_n sign_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDC3 c3 c3_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDC3 c3 c3_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNDA4 c4_n sign_i c4_m vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDB4 c4_m sign_q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDT4 c4_n sign_q_n c4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDA4 c4_n sign_i vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPDB4 c4_n sign_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNDC4 c4 c4_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDC4 c4 c4_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* separate inverters for the select PMOS
* c1 to c4 then carry only the select NMOS gates, so a newly selected NAND2 pulls down sooner, and its
* PMOS lets go later. With the PMOS on c, a phase edge arriving while c was halfway up kicked the
* output 0.13 V above vdd at typical.
XMNDP1 c1_p c1_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ falls with c, so a deselected output goes high at once
XMPDP1 c1_p c1_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, so c1_p rises after c1
XMNDP2 c2_p c2_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDP2 c2_p c2_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDP3 c3_p c3_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDP3 c3_p c3_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDP4 c4_p c4_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPDP4 c4_p c4_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ip multiplexer
XMNPIP1 ip_y1 lo0 ip_y1_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ phase device at the output, wide for the NAND4 input load
XMNSIP1 ip_y1_m c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ select device at the rail
XMNTIP1 ip_y1 c1_n ip_y1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the stack node near vdd - Vt while deselected, as a kick from 0 V would pass vss
XMPPIP1 ip_y1 lo0 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u $ wider than the two-high stack, so the output rises as fast as it falls at every corner
XMPSIP1 ip_y1 c1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ holds a deselected output firmly at vdd against the kick of its toggling phase
XMNPIP2 ip_y2 lo270 ip_y2_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIP2 ip_y2_m c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIP2 ip_y2 c2_n ip_y2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIP2 ip_y2 lo270 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIP2 ip_y2 c2_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPIP3 ip_y3 lo90 ip_y3_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIP3 ip_y3_m c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIP3 ip_y3 c3_n ip_y3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIP3 ip_y3 lo90 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIP3 ip_y3 c3_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPIP4 ip_y4 lo180 ip_y4_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIP4 ip_y4_m c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIP4 ip_y4 c4_n ip_y4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIP4 ip_y4 lo180 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIP4 ip_y4 c4_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMN4IP00 ip ip_y1 ip_s01 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one of four cyclic stacks, so every input sees every stack position
XMN4IP01 ip_s01 ip_y2 ip_s02 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP02 ip_s02 ip_y3 ip_s03 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP03 ip_s03 ip_y4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP10 ip ip_y2 ip_s11 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP11 ip_s11 ip_y3 ip_s12 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP12 ip_s12 ip_y4 ip_s13 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP13 ip_s13 ip_y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP20 ip ip_y3 ip_s21 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP21 ip_s21 ip_y4 ip_s22 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP22 ip_s22 ip_y1 ip_s23 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP23 ip_s23 ip_y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP30 ip ip_y4 ip_s31 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP31 ip_s31 ip_y1 ip_s32 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP32 ip_s32 ip_y2 ip_s33 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IP33 ip_s33 ip_y3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP4IP0 ip ip_y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ one pull-up per input, matched to the four parallel stacks so the output settles within a half period at slow
XMP4IP1 ip ip_y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4IP2 ip ip_y3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4IP3 ip ip_y4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* qp multiplexer
XMNPQP1 qp_y1 lo270 qp_y1_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQP1 qp_y1_m c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQP1 qp_y1 c1_n qp_y1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQP1 qp_y1 lo270 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQP1 qp_y1 c1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQP2 qp_y2 lo0 qp_y2_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQP2 qp_y2_m c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQP2 qp_y2 c2_n qp_y2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQP2 qp_y2 lo0 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQP2 qp_y2 c2_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQP3 qp_y3 lo180 qp_y3_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQP3 qp_y3_m c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQP3 qp_y3 c3_n qp_y3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQP3 qp_y3 lo180 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQP3 qp_y3 c3_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQP4 qp_y4 lo90 qp_y4_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQP4 qp_y4_m c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQP4 qp_y4 c4_n qp_y4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQP4 qp_y4 lo90 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQP4 qp_y4 c4_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMN4QP00 qp qp_y1 qp_s01 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP01 qp_s01 qp_y2 qp_s02 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP02 qp_s02 qp_y3 qp_s03 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP03 qp_s03 qp_y4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP10 qp qp_y2 qp_s11 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP11 qp_s11 qp_y3 qp_s12 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP12 qp_s12 qp_y4 qp_s13 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP13 qp_s13 qp_y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP20 qp qp_y3 qp_s21 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP21 qp_s21 qp_y4 qp_s22 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP22 qp_s22 qp_y1 qp_s23 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP23 qp_s23 qp_y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP30 qp qp_y4 qp_s31 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP31 qp_s31 qp_y1 qp_s32 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP32 qp_s32 qp_y2 qp_s33 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QP33 qp_s33 qp_y3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP4QP0 qp qp_y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QP1 qp qp_y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QP2 qp qp_y3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QP3 qp qp_y4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* in multiplexer
XMNPIN1 in_y1 lo180 in_y1_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIN1 in_y1_m c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIN1 in_y1 c1_n in_y1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIN1 in_y1 lo180 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIN1 in_y1 c1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPIN2 in_y2 lo90 in_y2_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIN2 in_y2_m c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIN2 in_y2 c2_n in_y2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIN2 in_y2 lo90 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIN2 in_y2 c2_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPIN3 in_y3 lo270 in_y3_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIN3 in_y3_m c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIN3 in_y3 c3_n in_y3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIN3 in_y3 lo270 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIN3 in_y3 c3_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPIN4 in_y4 lo0 in_y4_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSIN4 in_y4_m c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTIN4 in_y4 c4_n in_y4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPIN4 in_y4 lo0 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSIN4 in_y4 c4_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMN4IN00 in in_y1 in_s01 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN01 in_s01 in_y2 in_s02 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN02 in_s02 in_y3 in_s03 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN03 in_s03 in_y4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN10 in in_y2 in_s11 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN11 in_s11 in_y3 in_s12 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN12 in_s12 in_y4 in_s13 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN13 in_s13 in_y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN20 in in_y3 in_s21 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN21 in_s21 in_y4 in_s22 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN22 in_s22 in_y1 in_s23 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN23 in_s23 in_y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN30 in in_y4 in_s31 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN31 in_s31 in_y1 in_s32 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN32 in_s32 in_y2 in_s33 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4IN33 in_s33 in_y3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP4IN0 in in_y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4IN1 in in_y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4IN2 in in_y3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4IN3 in in_y4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* qn multiplexer
XMNPQN1 qn_y1 lo90 qn_y1_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQN1 qn_y1_m c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQN1 qn_y1 c1_n qn_y1_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQN1 qn_y1 lo90 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQN1 qn_y1 c1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQN2 qn_y2 lo180 qn_y2_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQN2 qn_y2_m c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQN2 qn_y2 c2_n qn_y2_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQN2 qn_y2 lo180 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQN2 qn_y2 c2_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQN3 qn_y3 lo0 qn_y3_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQN3 qn_y3_m c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQN3 qn_y3 c3_n qn_y3_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQN3 qn_y3 lo0 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQN3 qn_y3 c3_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMNPQN4 qn_y4 lo270 qn_y4_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNSQN4 qn_y4_m c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTQN4 qn_y4 c4_n qn_y4_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPQN4 qn_y4 lo270 vdd vdd sg13_lv_pmos w=5.75u l=0.13u ng=2 as=1.955p ad=1.0925p ps=12.86u pd=6.51u
XMPSQN4 qn_y4 c4_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMN4QN00 qn qn_y1 qn_s01 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN01 qn_s01 qn_y2 qn_s02 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN02 qn_s02 qn_y3 qn_s03 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN03 qn_s03 qn_y4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN10 qn qn_y2 qn_s11 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN11 qn_s11 qn_y3 qn_s12 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN12 qn_s12 qn_y4 qn_s13 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN13 qn_s13 qn_y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN20 qn qn_y3 qn_s21 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN21 qn_s21 qn_y4 qn_s22 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN22 qn_s22 qn_y1 qn_s23 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN23 qn_s23 qn_y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN30 qn qn_y4 qn_s31 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN31 qn_s31 qn_y1 qn_s32 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN32 qn_s32 qn_y2 qn_s33 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMN4QN33 qn_s33 qn_y3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP4QN0 qn qn_y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QN1 qn qn_y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QN2 qn qn_y3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4QN3 qn qn_y4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* back-to-back pairs across ip/in and qp/qn
XMNXIP in ip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, pulls the complementary crossings together
XMPXIP in ip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXIN ip in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPXIN ip in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXQP qn qp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPXQP qn qp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXQN qp qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPXQN qp qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends phase_selector
