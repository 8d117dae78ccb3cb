* ------------------------------------------------------------------
* supply_feed.spice  package and board feed of one supply
* ------------------------------------------------------------------
* Benches that run the whole oscillator feed vcc and vdd through this
* model from the ideal source, so that the macro's own decoupling and
* not the source holds the supply at the carrier and its harmonics.

.subckt supply_feed source pin
Rfeed   source  feed    0.5
Lfeed   feed    pin     1n
.ends supply_feed
