* DAC cell

* Data enables
.subckt cell_enable vdd vss d_i d_q data_i_n data_q_n
XNI data_i_n d_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ static, drives about 12u of enable gates
XPI data_i_n d_i vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
XNQ data_q_n d_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XPQ data_q_n d_q vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
.ends cell_enable

* Head, OAI22
* y = NOT((top + top_enable) . (bottom + bottom_enable)). Each pull-up branch is a line PMOS
* above its own enable PMOS, so a disabled branch leaves only a floating node on the output.
.subckt cell_oai22 vdd vss top top_enable bottom bottom_enable y wnl=1u wpl=2.2u wne=1.5u wpe=4.4u
XNT y top mid vss sg13_lv_nmos w={wnl} l=0.13u ng=1 as={0.34u*wnl} ad={0.34u*wnl} ps={2*wnl+0.68u} pd={2*wnl+0.68u}
XNTE y top_enable mid vss sg13_lv_nmos w={wne} l=0.13u ng=1 as={0.34u*wne} ad={0.34u*wne} ps={2*wne+0.68u} pd={2*wne+0.68u}
XNB mid bottom vss vss sg13_lv_nmos w={wnl} l=0.13u ng=1 as={0.34u*wnl} ad={0.34u*wnl} ps={2*wnl+0.68u} pd={2*wnl+0.68u}
XNBE mid bottom_enable vss vss sg13_lv_nmos w={wne} l=0.13u ng=1 as={0.34u*wne} ad={0.34u*wne} ps={2*wne+0.68u} pd={2*wne+0.68u}
XPT y top enabled_top vdd sg13_lv_pmos w={wpl} l=0.13u ng=1 as={0.34u*wpl} ad={0.34u*wpl} ps={2*wpl+0.68u} pd={2*wpl+0.68u}
XPTE enabled_top top_enable vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 as={0.34u*wpe} ad={0.34u*wpe} ps={2*wpe+0.68u} pd={2*wpe+0.68u}
XPB y bottom enabled_bottom vdd sg13_lv_pmos w={wpl} l=0.13u ng=1 as={0.34u*wpl} ad={0.34u*wpl} ps={2*wpl+0.68u} pd={2*wpl+0.68u}
XPBE enabled_bottom bottom_enable vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 as={0.34u*wpe} ad={0.34u*wpe} ps={2*wpe+0.68u} pd={2*wpe+0.68u}
.ends cell_oai22

* Carrier head, OAI22 with its enables tied
* y = NOT((line + 0) . (held + 1)). The top branch is enabled for good and the held branch's
* enable NMOS is tied on, its enable PMOS left out, so the head is the same stack as a select
* head with one bit on. It toggles in idle cells too, because gating it with NOR(d_i, d_q)
* would cost the 4 MOS that the symmetric pre-driver needs. The held line's NMOS and PMOS stay
* as gate loads, so every LO line sees two head inputs.
.subckt cell_carrier vdd vss line held y wnl=1u wpl=2.2u wne=1.5u wpe=4.4u
XNT y line mid vss sg13_lv_nmos w={wnl} l=0.13u ng=1 as={0.34u*wnl} ad={0.34u*wnl} ps={2*wnl+0.68u} pd={2*wnl+0.68u}
XNTE y vss mid vss sg13_lv_nmos w={wne} l=0.13u ng=1 as={0.34u*wne} ad={0.34u*wne} ps={2*wne+0.68u} pd={2*wne+0.68u} $ off, loads the output as the select head's enable NMOS does
XNB mid held vss vss sg13_lv_nmos w={wnl} l=0.13u ng=1 as={0.34u*wnl} ad={0.34u*wnl} ps={2*wnl+0.68u} pd={2*wnl+0.68u}
XNBE mid vdd vss vss sg13_lv_nmos w={wne} l=0.13u ng=1 as={0.34u*wne} ad={0.34u*wne} ps={2*wne+0.68u} pd={2*wne+0.68u}
XPT y line enabled_top vdd sg13_lv_pmos w={wpl} l=0.13u ng=1 as={0.34u*wpl} ad={0.34u*wpl} ps={2*wpl+0.68u} pd={2*wpl+0.68u}
XPTE enabled_top vss vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 as={0.34u*wpe} ad={0.34u*wpe} ps={2*wpe+0.68u} pd={2*wpe+0.68u}
XPB y held enabled_bottom vdd sg13_lv_pmos w={wpl} l=0.13u ng=1 as={0.34u*wpl} ad={0.34u*wpl} ps={2*wpl+0.68u} pd={2*wpl+0.68u}
.ends cell_carrier

* Inverter, one or more fingers
.subckt cell_inv vdd vss a y wn=0.3u wp=0.7u fingers=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_inv

* Gate-only load of the given width
.subckt cell_pad vdd a w=1u
XMP vdd a vdd vdd sg13_lv_pmos w={w} l=0.13u ng=1 as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends cell_pad

* Pre-driver, symmetric NAND2
* Two half-width stacks in opposite orders, so that the input that starts a pulse is on top
* in half of the pull-down. A single stack loses the pulse at slow whenever the late input is
* at the bottom, because the middle node has charged toward vdd and discharges with the output.
.subckt cell_predrive vdd vss top bottom y wn=2u wp=3u fingers=1
XNT y top s vss sg13_lv_nmos w={wn/2} l=0.13u ng={fingers} as={0.1u*wn} ad={0.17u*wn} ps={wn+0.4u*fingers} pd={wn+0.68u*fingers}
XNB s bottom vss vss sg13_lv_nmos w={wn/2} l=0.13u ng={fingers} as={0.17u*wn} ad={0.1u*wn} ps={wn+0.68u*fingers} pd={wn+0.4u*fingers}
XNT2 y bottom s2 vss sg13_lv_nmos w={wn/2} l=0.13u ng={fingers} as={0.1u*wn} ad={0.17u*wn} ps={wn+0.4u*fingers} pd={wn+0.68u*fingers}
XNB2 s2 top vss vss sg13_lv_nmos w={wn/2} l=0.13u ng={fingers} as={0.17u*wn} ad={0.1u*wn} ps={wn+0.68u*fingers} pd={wn+0.4u*fingers}
XPT y top vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
XPB y bottom vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
.ends cell_predrive

.subckt dac_cell vdd vss d_i d_q ip qp in qn outp outn weight=1

* Sizes per unit
* A head line input is 1u NMOS and 2.2u PMOS, so each LO line carries 6.4u of gate a cell. The
* enable devices are 1.5 and 2 times as wide, so the series stack costs little. The first stage
* and the second stage each drive about three times their input, and the PMOS pads give the
* small cells' first stages the load that the missing second-stage units would, heavier low
* than high. The pre-driver's NMOS is 1.75 times its PMOS, which stretches the low output
* pulse by the delay of its weaker pull-up. That stretch keeps single pulses alive at the slow
* corner and widens them at typical. The power NMOS (1.6u a unit) has the first cell's
* on-resistance, which meets peak power at slow, and the PMOS is 3.14 times as wide, which
* the kit's on-resistance ratios of 2.79 to 3.49 turn into pull-up and pull-down within about
* 11% of each other at every corner.
.param wnl=1u wpl=2.2u wne=1.5u wpe=4.4u
.param wn1=1.2u wp1=2.9u wn2=0.5u wp2=1.2u wpad=1.2u wnd=2.8u wpd=1.6u wnp=1.6u wpp=5u

* Enables
XEN vdd vss d_i d_q data_i_n data_q_n cell_enable

* Heads on the complement lines
* With one bit on, each head is a toggling line device in series with one enabled device in
* each network. The P side has its I branch next to the output and the N side next to vss,
* and both carrier heads toggle next to the output, so the stack position splits evenly
* between the I and Q states.
XCAP vdd vss in ip head_ap cell_carrier wnl={wnl} wpl={wpl} wne={wne} wpe={wpe}
XCAN vdd vss ip in head_an cell_carrier wnl={wnl} wpl={wpl} wne={wne} wpe={wpe}
XSEP vdd vss qp data_i_n qn data_q_n head_bp cell_oai22 wnl={wnl} wpl={wpl} wne={wne} wpe={wpe}
XSEN vdd vss qp data_q_n qn data_i_n head_bn cell_oai22 wnl={wnl} wpl={wpl} wne={wne} wpe={wpe}

* Chains, first stage fixed
XA1P vdd vss head_ap a1_p cell_inv wn={wn1} wp={wp1}
XB1P vdd vss head_bp b1_p cell_inv wn={wn1} wp={wp1}
XA1N vdd vss head_an a1_n cell_inv wn={wn1} wp={wp1}
XB1N vdd vss head_bn b1_n cell_inv wn={wn1} wp={wp1}

* Pads give every first stage eight and a half second-stage units of load.
XPAP vdd a1_p cell_pad w={wpad*(8.5-weight)}
XPBP vdd b1_p cell_pad w={wpad*(8.5-weight)}
XPAN vdd a1_n cell_pad w={wpad*(8.5-weight)}
XPBN vdd b1_n cell_pad w={wpad*(8.5-weight)}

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
