# LO edges and buffer power

## Failure

At the slow corner the LO edges at the farthest cell are about 48 ps (10 to 90%), against at most 35 ps. At typical they are 32.5 ps. The LO buffers draw about 7 mW at typical, against a 5 mW budget, and the clock core as a whole draws 12.5 mW.

## Cause

A 35 ps edge into the line at slow needs a last stage of about 35/80 um, about 1.5 times the present 24/56 um. The chain's own gates and drains already switch about three times the line load, so each step up in the last stage returns less edge than it costs, and every stage before it must grow by the same factor to keep its input edge short.

## Attempts

| Attempt | Change | Slow edge | Cost |
|---|---|---|---|
| 1 | last stage 32/72 um | 44 ps (stand-in load) | buffers 9.3 mW at typical, slow duty error 2.5% |
| 2 | third stage 14/32 um, last stage 30/70 um | 44 ps (array NAND3 gates and line) | 0.75 mW more at slow, slow duty error 4.6% before retrimming |
| 3 | cross-coupled output pair cut from 4/9 to 2/4.5 um, faster selector | 48 ps (real array) | 0.2 mW less at typical |

Attempt 3 is the present design. The edge row at slow stays unmet, and meeting it with four stages would take about 10 mW in the LO buffers, past the supply budget.
