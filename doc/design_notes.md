# Design notes

## 1 Failures met and their fixes

| Block | Failure | Cause | Fix |
|---|---|---|---|
| top level | A 100 ns run took 64 s | 61 s of subcircuit and parameter expansion of about 1,700 kit transistors in the sequencer, and a 0.1 ns step limit | step limit raised to 1 ns; the expansion cost remains |
| plate_driver | make gap 0.04 ns at ff_hot | starved devices at L = 0.5 turned on too fast | starved devices at L = 2, gap 1.03 ns at ff_hot |
| plate_driver | rising edge 20.3 ns at ss_cold, 0.21 V/ns at ff_hot | PMOS current spreads 1.9 times across corners | open |
| level_shift_lo | latch lost at VBB = -1.9 V, ss_cold | input PMOS too weak against the latch NMOS | input PMOS 20 um, latch NMOS 0.5 um |
| level_shift_hi | 6.4 ns at VH = VDD | weak output PMOS | output PMOS 70 um |
| boost_supply | hand-over at 3.10 V at ss_cold with LOCK low | dead zone between the two selector PMOS | open; with LOCK high the gap is 0.015 V |
| comparators | random decisions near the trip point | reltol of 1e-3 is about 1 mV at 1.2 V | comparator decks use reltol 1e-4 |
| comparator_n | 30 mV offset | VREF kickback through its 1 kohm source | 5 pF MIM on INN inside the cell |
| comparators | offset sigma near 8 to 9 mV | reset overlap and low input-pair gain | delayed weak tail, sigma 3.9 and 4.3 mV |

## 2 CPU time

One regulate run at tt (3 us) takes about 6 CPU-minutes, measured from a 1.5 us run of 3 min 13 s on one thread. This is over the 4-minute budget. The whole `signoff run` time was not measured yet.
