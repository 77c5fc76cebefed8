* DAC cell

* Data enables, both polarities
.subckt cell_enable vdd vss d_i d_q data_i_n data_q_n idle
XNI data_i_n d_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ static, drives about 14u of enable gates
XPI data_i_n d_i vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
XNQ data_q_n d_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XPQ data_q_n d_q vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
XNA idle d_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB idle d_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA stack d_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.24p ps=3.08u pd=1.6u
XPB idle d_q stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.24p ad=0.41p ps=1.6u pd=3.08u
.ends cell_enable

* Carrier heads of both sides, NOR2 of the complement line and idle
* Each gives the true line while either data bit is on. A single idle input keeps the pull-up
* path the same whether one or both bits are on. The idle PMOS and the series NMOS are shared,
* because ip and in never switch their head the same way at once.
.subckt cell_carrier vdd vss ip in idle head_p head_n
XPF enabled idle vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u $ as the select head's enable PMOS
XPP head_p in enabled vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u $ as the select head's line PMOS
XPN head_n ip enabled vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XNP head_p in series vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the select head's line NMOS, the load of two
XNN head_n ip series vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS series vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ brings the pull-down back to the select head's two in series
XNPI head_p idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds an idle head low, wide to load the output as the select head's enable NMOS do
XNNI head_n idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cell_carrier

* Load-only carrier branches, enabled by d_i AND d_q
* Each is a PMOS of the carrier line with an open drain. It gives the carrier lines the select
* lines' second enabled PMOS when both data bits are on.
.subckt cell_stub vdd vss ip in data_i_n data_q_n
XPP open_p in foot vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPN open_n ip foot vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPI foot data_i_n stack vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPQ stack data_q_n vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
.ends cell_stub

* Select heads of both sides, OAI22 of the complement lines and the inverted data
* The P side has its I branch next to the output and the N side next to vss, so the stack
* position averages out of the differential output. Each branch has its own enable PMOS,
* because a shared one that is off would join the two sides' heads through the line PMOS.
.subckt cell_select vdd vss ip qp in qn data_i_n data_q_n head_p head_n
XNPI head_p qp mid_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps each line at 6.4u of gate a cell
XNPIE head_p data_i_n mid_p vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ static, in the series pull-down of the other branch
XNPQ mid_p qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNPQE mid_p data_q_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNNQ head_n qp mid_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNNQE head_n data_q_n mid_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNNI mid_n qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNNIE mid_n data_i_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPFPI enabled_pi data_i_n vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u $ twice the line PMOS
XPFPQ enabled_pq data_q_n vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u
XPFNI enabled_ni data_i_n vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u
XPFNQ enabled_nq data_q_n vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.5p ad=1.5p ps=9.48u pd=9.48u
XPPI head_p qp enabled_pi vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPPQ head_p qn enabled_pq vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPNI head_n qn enabled_ni vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
XPNQ head_n qp enabled_nq vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.08u pd=5.08u
.ends cell_select

* Inverter, one or more fingers
.subckt cell_inv vdd vss a y wn=0.3u wp=0.7u fingers=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_inv

* Gate-only load of the given width
.subckt cell_pad vss a w=1u
XMN vss a vss vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends cell_pad

* Pre-driver, NAND2
* The P side puts a next to the output and the N side b, so the stack position of the two
* chains averages out of the differential output.
.subckt cell_predrive vdd vss top bottom y wn=2u wp=3u fingers=1
XNT y top s vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u*fingers} pd={2*wn+0.68u*fingers}
XNB s bottom vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.34u*wn} ad={0.2u*wn} ps={2*wn+0.68u*fingers} pd={2*wn+0.4u*fingers}
XPT y top vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
XPB y bottom vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
.ends cell_predrive

.subckt dac_cell vdd vss d_i d_q ip qp in qn outp outn weight=1

* Sizes per unit
* The first stage drives eight and a half second-stage units at a fan-out of about four. The
* second stage drives the pre-driver at about two, with a PMOS 2.7 times as wide for the slow
* corner's weaker PMOS. The pre-driver's wide NMOS stack speeds the falling edge that starts
* each pulse. The power NMOS (about 345 ohm a unit at typical) gives about 9 ps with the
* 25.9 fF unit. The PMOS is 3.14 times as wide, which the kit's on-resistance ratios of 2.79
* to 3.49 turn into pull-up and pull-down within about 11% of each other at every corner.
.param wn1=2u wp1=5u wn2=0.9u wp2=2.4u wnd=3u wpd=2.5u wnp=1.8u wpp=5.65u

* Heads, one size in every cell
XEN vdd vss d_i d_q data_i_n data_q_n idle cell_enable
XCA vdd vss ip in idle head_ap head_an cell_carrier
XST vdd vss ip in data_i_n data_q_n cell_stub
XSE vdd vss ip qp in qn data_i_n data_q_n head_bp head_bn cell_select

* Chains, first stage fixed
XA1P vdd vss head_ap a1_p cell_inv wn={wn1} wp={wp1}
XB1P vdd vss head_bp b1_p cell_inv wn={wn1} wp={wp1}
XA1N vdd vss head_an a1_n cell_inv wn={wn1} wp={wp1}
XB1N vdd vss head_bn b1_n cell_inv wn={wn1} wp={wp1}

* Pads give every first stage eight and a half second-stage units of load.
XPAP vss a1_p cell_pad w={(wn2+wp2)*(8.5-weight)}
XPBP vss b1_p cell_pad w={(wn2+wp2)*(8.5-weight)}
XPAN vss a1_n cell_pad w={(wn2+wp2)*(8.5-weight)}
XPBN vss b1_n cell_pad w={(wn2+wp2)*(8.5-weight)}

* Chains, second stage by weight
XA2P vdd vss a1_p a_p cell_inv wn={wn2*weight} wp={wp2*weight} fingers={weight}
XB2P vdd vss b1_p b_p cell_inv wn={wn2*weight} wp={wp2*weight} fingers={weight}
XA2N vdd vss a1_n a_n cell_inv wn={wn2*weight} wp={wp2*weight} fingers={weight}
XB2N vdd vss b1_n b_n cell_inv wn={wn2*weight} wp={wp2*weight} fingers={weight}

* Pre-drivers
XDP vdd vss a_p b_p gate_p cell_predrive wn={wnd*weight} wp={wpd*weight} fingers={weight}
XDN vdd vss b_n a_n gate_n cell_predrive wn={wnd*weight} wp={wpd*weight} fingers={weight}

* Power inverters
XPWP vdd vss gate_p bottom_p cell_inv wn={wnp*weight} wp={wpp*weight} fingers={2*weight}
XPWN vdd vss gate_n bottom_n cell_inv wn={wnp*weight} wp={wpp*weight} fingers={2*weight}

* Coupling capacitors, top plate at the summing node
* Width keeps area plus edge capacitance exactly proportional to weight at a fixed 4.1u length.
XCP outp bottom_p cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
XCN outn bottom_n cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
.ends dac_cell
