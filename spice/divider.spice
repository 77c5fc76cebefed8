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
* charge-injection dummies on the stack nodes, clocked in antiphase
XMPYMP mpu ckp mpu vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ drain and source on the stack node. Half the clock device, so it takes up the charge that the clock device injects as it turns off
XMNYMP mpd ckn mpd vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPYMN mnu ckp mnu vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNYMN mnd ckn mnd vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMNKMP mp mn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak keeper, must not fight the stack
XMPKMP mp mn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNKMN mn mp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPKMN mn mp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* slave latch, transparent on clk_n high
XMPCSP spu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPDSP sp mn spu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNDSP sp mn spd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCSP spd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMPCSN snu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPDSN sn mp snu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNDSN sn mp snd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNCSN snd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMPYSP spu ckn spu vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNYSP spd ckp spd vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPYSN snu ckn snu vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNYSN snd ckp snd vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMNKSP sp sn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPKSP sp sn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNKSN sn sp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPKSN sn sp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output buffers
* Three stages invert, so each buffer takes the opposite latch output.
XMN1LO0 lo0_a mn vss vss sg13_lv_nmos w=0.924u l=0.13u ng=1 as=0.3142p ad=0.3142p ps=2.528u pd=2.528u $ P/N trimmed for 50% duty against the latch's slow rising output. Wide enough that at slow the duty error left by start-up dies within three LO periods. Twice the width loads the latch and settles more slowly
XMP1LO0 lo0_a mn vdd vdd sg13_lv_pmos w=1.776u l=0.13u ng=1 as=0.6038p ad=0.6038p ps=4.232u pd=4.232u
XMN2LO0 lo0_b lo0_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ taper of three
XMP2LO0 lo0_b lo0_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO0 lo0 lo0_b vss vss sg13_lv_nmos w=6.1u l=0.13u ng=4 as=1.616p ad=1.159p ps=11.27u pd=7.62u $ drives four selector NAND2 inputs and the wire. P/N 2.4 restores the duty that the stack-node dummies move
XMP3LO0 lo0 lo0_b vdd vdd sg13_lv_pmos w=14.9u l=0.13u ng=4 as=3.949p ad=2.831p ps=24.47u pd=16.42u
XMN1LO180 lo180_a mp vss vss sg13_lv_nmos w=0.924u l=0.13u ng=1 as=0.3142p ad=0.3142p ps=2.528u pd=2.528u
XMP1LO180 lo180_a mp vdd vdd sg13_lv_pmos w=1.776u l=0.13u ng=1 as=0.6038p ad=0.6038p ps=4.232u pd=4.232u
XMN2LO180 lo180_b lo180_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO180 lo180_b lo180_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO180 lo180 lo180_b vss vss sg13_lv_nmos w=6.1u l=0.13u ng=4 as=1.616p ad=1.159p ps=11.27u pd=7.62u
XMP3LO180 lo180 lo180_b vdd vdd sg13_lv_pmos w=14.9u l=0.13u ng=4 as=3.949p ad=2.831p ps=24.47u pd=16.42u
XMN1LO90 lo90_a sn vss vss sg13_lv_nmos w=0.924u l=0.13u ng=1 as=0.3142p ad=0.3142p ps=2.528u pd=2.528u
XMP1LO90 lo90_a sn vdd vdd sg13_lv_pmos w=1.776u l=0.13u ng=1 as=0.6038p ad=0.6038p ps=4.232u pd=4.232u
XMN2LO90 lo90_b lo90_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO90 lo90_b lo90_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO90 lo90 lo90_b vss vss sg13_lv_nmos w=6.1u l=0.13u ng=4 as=1.616p ad=1.159p ps=11.27u pd=7.62u
XMP3LO90 lo90 lo90_b vdd vdd sg13_lv_pmos w=14.9u l=0.13u ng=4 as=3.949p ad=2.831p ps=24.47u pd=16.42u
XMN1LO270 lo270_a sp vss vss sg13_lv_nmos w=0.924u l=0.13u ng=1 as=0.3142p ad=0.3142p ps=2.528u pd=2.528u
XMP1LO270 lo270_a sp vdd vdd sg13_lv_pmos w=1.776u l=0.13u ng=1 as=0.6038p ad=0.6038p ps=4.232u pd=4.232u
XMN2LO270 lo270_b lo270_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMP2LO270 lo270_b lo270_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN3LO270 lo270 lo270_b vss vss sg13_lv_nmos w=6.1u l=0.13u ng=4 as=1.616p ad=1.159p ps=11.27u pd=7.62u
XMP3LO270 lo270 lo270_b vdd vdd sg13_lv_pmos w=14.9u l=0.13u ng=4 as=3.949p ad=2.831p ps=24.47u pd=16.42u

.ends divider
