* Tried DAC cell, 25 % product in the power stage

* Inverter scaled by weight, one finger per weight unit
.subckt cell_inv vdd vss a y wn=0.3u wp=0.7u fingers=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_inv

* Gate load that tops up a small driver to nine units
.subckt cell_dummy vdd vss a units=1
XMN vss a vss vss sg13_lv_nmos w={units*0.15u} l=0.13u ng=1 as={units*0.05p} ad={units*0.05p} ps={units*0.3u+0.68u} pd={units*0.3u+0.68u}
XMP vdd a vdd vdd sg13_lv_pmos w={units*0.33u} l=0.13u ng=1 as={units*0.11p} ad={units*0.11p} ps={units*0.66u+0.68u} pd={units*0.66u+0.68u}
.ends cell_dummy

* AND-OR-invert head, LO inputs next to the output
.subckt cell_aoi22 vdd vss x1 y1 x2 y2 z wn=0.6u wp=1.2u
XN1 z y1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.17u*wn} ad={0.29u*wn} ps={wn+0.34u} pd={2*wn+0.58u}
XN2 n1 x1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.29u*wn} ad={0.17u*wn} ps={2*wn+0.58u} pd={wn+0.34u}
XN3 z y2 n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.17u*wn} ad={0.29u*wn} ps={wn+0.34u} pd={2*wn+0.58u}
XN4 n2 x2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.29u*wn} ad={0.17u*wn} ps={2*wn+0.58u} pd={wn+0.34u}
XP1 m x1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.29u*wp} ad={0.29u*wp} ps={2*wp+0.58u} pd={2*wp+0.58u}
XP2 m y1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.29u*wp} ad={0.29u*wp} ps={2*wp+0.58u} pd={2*wp+0.58u}
XP3 z x2 m vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.29u*wp} ad={0.29u*wp} ps={2*wp+0.58u} pd={2*wp+0.58u}
XP4 z y2 m vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.29u*wp} ad={0.29u*wp} ps={2*wp+0.58u} pd={2*wp+0.58u}
.ends cell_aoi22 wn={hn} wp={hp}

* NOR2 with both stack orders in the pull-up
.subckt cell_nor2 vdd vss a b y wn=1u wp=2u fingers=1
XNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XPA1 s1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
XPB1 y b s1 vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
XPB2 s2 b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
XPA2 y a s2 vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_nor2


* The chain, cell_chain, comes from chain_four.spice or chain_six.spice
.subckt dac_cell vdd vss d_i d_q ip qp in qn outp outn weight=1 pn=1.8u pp=4.8u rp=2.2 hn=0.6u hp=1.2u
.param chain={max(weight,1.5)}

* Carrier enable
XEN vdd vss d_i d_q en_n cell_nor2 wn=0.3u wp=0.6u
XEI vdd vss en_n en cell_inv wn=0.4u wp=0.9u

* Heads
* The carrier head ties its second branch to vss and the complement line, so that its pull-up
* matches the select head with one data bit off.
XAP vdd vss en ip vss in a_p_n cell_aoi22 wn={hn} wp={hp}
XBP vdd vss d_i qn d_q qp b_p_n cell_aoi22 wn={hn} wp={hp}
XAN vdd vss en in vss ip a_n_n cell_aoi22 wn={hn} wp={hp}
XBN vdd vss d_i qp d_q qn b_n_n cell_aoi22 wn={hn} wp={hp}

* Chains carrying 50 % signals
XPA vdd vss a_p_n gate_ap cell_chain weight={weight} chain={chain} rp={rp}
XPB vdd vss b_p_n gate_bp cell_chain weight={weight} chain={chain} rp={rp}
XNA vdd vss a_n_n gate_an cell_chain weight={weight} chain={chain} rp={rp}
XNB vdd vss b_n_n gate_bn cell_chain weight={weight} chain={chain} rp={rp}

* Power stage, high only while both chain outputs are low
XPWP vdd vss gate_ap gate_bp bottom_p cell_nor2 wn={pn*weight} wp={pp*weight} fingers={weight}
XPWN vdd vss gate_an gate_bn bottom_n cell_nor2 wn={pn*weight} wp={pp*weight} fingers={weight}

* Coupling capacitors
XCP outp bottom_p cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
XCN outn bottom_n cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u

.ends dac_cell
