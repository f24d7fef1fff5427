# write_bl, attempt 1: 5.5/0.18 column select, stacked driver

Change: column select 5.5/0.18 a side, write driver pull-downs as a stack of
two 12 um NMOS.

Result: the low bitline while a cell flips reached 15.3 mV at tt (column
bench, every cell as a schematic, before the sense core was drawn). Select
and driver were about 133 ohm each at sf, and the flipping cell's node
discharged through both at 50-100 uA peak.

Kept: no. Next: shorter devices at L 0.13 (attempt 2).
