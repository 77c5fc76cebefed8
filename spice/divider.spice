* Static CMOS divide-by-2

.subckt divider vdd vss clk_p clk_n lo0 lo90 lo180 lo270

* input inverters, ckp high while clk_p high
XMNIP ckn clk_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ drives two latch clock gates each side
XMPIP ckn clk_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ P/N 2 for equal edges
XMNIN ckp clk_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMPIN ckp clk_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* phase aligner
XMNAP ckp ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak, a third of the input inverter
XMPAP ckp ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNAN ckn ckp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPAN ckn ckp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* master latch, transparent on clk_p high
XMPCMP mpu ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock device at the rail, wide for low stack resistance
XMPDMP mp sp mpu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ data device at the output
XMNDMP mp sp mpd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ data device at the output
XMNCMP mpd ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ clock device at the rail
XMPCMN mnu ckn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock device at the rail, wide for low stack resistance
XMPDMN mn sn mnu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ data device at the output
XMNDMN mn sn mnd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ data device at the output
XMNCMN mnd ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ clock device at the rail
XMNKMP mp mn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper
XMPKMP mp mn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNKMN mn mp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPKMN mn mp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slave latch, transparent on clk_n high
XMPCSP spu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock device at the rail, wide for low stack resistance
XMPDSP sp mn spu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ data device at the output
XMNDSP sp mn spd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ data device at the output
XMNCSP spd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ clock device at the rail
XMPCSN snu ckp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock device at the rail, wide for low stack resistance
XMPDSN sn mp snu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ data device at the output
XMNDSN sn mp snd vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ data device at the output
XMNCSN snd ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ clock device at the rail
XMNKSP sp sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper
XMPKSP sp sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNKSN sn sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPKSN sn sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffers
XMN1LO0 lo0_b mp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, so the latch sees one light load
XMP1LO0 lo0_b mp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2LO0 lo0 lo0_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ drives four selector NAND2 inputs
XMP2LO0 lo0 lo0_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMN1LO180 lo180_b mn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1LO180 lo180_b mn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2LO180 lo180 lo180_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMP2LO180 lo180 lo180_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMN1LO90 lo90_b sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1LO90 lo90_b sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2LO90 lo90 lo90_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMP2LO90 lo90 lo90_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XMN1LO270 lo270_b sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1LO270 lo270_b sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2LO270 lo270 lo270_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMP2LO270 lo270 lo270_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u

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
