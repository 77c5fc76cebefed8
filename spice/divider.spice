* Static CMOS divide-by-2

.subckt divider vdd vss clk_p clk_n lo0 lo90 lo180 lo270

* input inverters, ckp high while clk_p high
XMNIP ckn clk_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ drives the clock devices of both latches
XMPIP ckn clk_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMNIN ckp clk_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMPIN ckp clk_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* phase aligner
XMNAP ckp ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, so it only pulls the two clocks into step
XMPAP ckp ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNAN ckn ckp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPAN ckn ckp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* master latch, transparent on clk_p high
XMPCMP mpu ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock device at the rail, three times the data device so the stack loses little
XMPDMP mp sp mpu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ data device at the output keeps the other latch's load small
XMNDMP mp sp mpd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCMP mpd ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMPCMN mnu ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPDMN mn sn mnu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNDMN mn sn mnd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCMN mnd ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* Keepers split mp from mn, and sp from sn, when both halves power up alike. At 1.08 V and slow
* they must do it within a half period, and wider ones cost toggle rate. XMPKMN and XMPKSN are
* 1 % wider than their partners, so a netlist without mismatch splits the same way at every start.
XMNKMP mp mn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPKMP mp mn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNKMN mn mp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPKMN mn mp vdd vdd sg13_lv_pmos w=1.21u l=0.13u ng=1 as=0.4114p ad=0.4114p ps=3.1u pd=3.1u

* slave latch, transparent on clk_n high
XMPCSP spu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPDSP sp mn spu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNDSP sp mn spd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCSP spd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMPCSN snu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPDSN sn mp snu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNDSN sn mp snd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCSN snd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMNKSP sp sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPKSP sp sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNKSN sn sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPKSN sn sp vdd vdd sg13_lv_pmos w=1.21u l=0.13u ng=1 as=0.4114p ad=0.4114p ps=3.1u pd=3.1u

* output buffers
* Three stages invert, so each buffer takes the opposite latch output.
XMN1LO0 lo0_a mn vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u $ light load on the latch, P/N trimmed for 50% duty against the latch's slow rising output
XMP1LO0 lo0_a mn vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMN2LO0 lo0_b lo0_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ taper of three
XMP2LO0 lo0_b lo0_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO0 lo0 lo0_b vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u $ drives four selector NAND2 inputs and the wire
XMP3LO0 lo0 lo0_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMN1LO180 lo180_a mp vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u
XMP1LO180 lo180_a mp vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMN2LO180 lo180_b lo180_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO180 lo180_b lo180_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO180 lo180 lo180_b vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMP3LO180 lo180 lo180_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMN1LO90 lo90_a sn vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u
XMP1LO90 lo90_a sn vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMN2LO90 lo90_b lo90_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO90 lo90_b lo90_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO90 lo90 lo90_b vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMP3LO90 lo90 lo90_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMN1LO270 lo270_a sp vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u
XMP1LO270 lo270_a sp vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.4046p ps=3.06u pd=3.06u
XMN2LO270 lo270_b lo270_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO270 lo270_b lo270_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO270 lo270 lo270_b vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMP3LO270 lo270 lo270_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

* estimated wire loads
XCWCKP ckp vss cparasitic c=4f
XCWCKN ckn vss cparasitic c=4f
XCWMP mp vss cparasitic c=2f
XCWMN mn vss cparasitic c=2f
XCWSP sp vss cparasitic c=2f
XCWSN sn vss cparasitic c=2f
XCWLO0 lo0 vss cparasitic c=10f
XCWLO90 lo90 vss cparasitic c=10f
XCWLO180 lo180 vss cparasitic c=10f
XCWLO270 lo270 vss cparasitic c=10f

.ends divider
