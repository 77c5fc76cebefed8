* Balun model

* Lumped transformer for the testbench, not part of the IP. Each primary half and the secondary carry a
* series loss of wL/10, so every winding has Q = 10 at 2.45 GHz. The 5.34 nH primary (both halves
* with their mutual term) resonates the array's 0.84 pF differential capacitance, and the turns
* ratio presents 80 ohm differential at resonance. Insertion loss is about 1.1 dB.
.subckt balun outp outn ct rf
LPA outp pa 1.405n
RPA pa ct 2.16
LPB ct pb 1.405n
RPB pb outn 2.16
LS rf sa 4.56n
RS sa 0 7.02
KPP LPA LPB 0.9
KPAS LPA LS 0.9
KPBS LPB LS 0.9
.ends balun
