# write_bl, attempt 2: 6/0.13 column select, 8/0.13 driver

Change: column select 6/0.13 a side, one 8/0.13 pull-down a side in the
write driver.

Result: 12.3 mV at tt (column bench, every cell as a schematic).

Kept: no. Next: both devices wider (attempt 3).
