* Balun model

* Lumped transformer for the testbench, not part of the IP. Each primary half and the secondary carry a
* series loss of wL/10, so every winding has Q = 10 at 2.45 GHz. The primary (both halves with their
* mutual term, 2.28 nH differential) resonates the array's 1.82 pF of differential output capacitance,
* shunt capacitors included, and the turns ratio presents 80 ohm differential at resonance. With the
* array's own loss in parallel the summing nodes see about 68 ohm, real within a degree at typical.
* Insertion loss is about 0.8 dB.
.subckt balun outp outn ct rf
LPA outp pa 0.6005n
RPA pa ct 0.924
LPB ct pb 0.6005n
RPB pb outn 0.924
LS rf sa 1.586n
RS sa 0 2.44
KPP LPA LPB 0.9
KPAS LPA LS 0.9
KPBS LPB LS 0.9
.ends balun
