# write_bl, attempt 3: 8/0.13 column select, 10/0.13 driver

Change: column select 8/0.13 a side (about 75 ohm at sf, 1.08 V, -40 C) and
one 10/0.13 pull-down a side (about 80 ohm), the sizes of the present design.

Result: 9.9 mV at tt, 7.4 at ss, 8.4 at sf and 9.0 at fs, but 13.7 mV at ff
and 12.9 mV at ff, 1.32 V, -40 C (`signoff sim signoff/yansa.toml column
--corner C`, sense core extracted, 2026-12-24, with the high-side pass pair
and the write driver's early release, which left the low bitline where it
was: 13.2 mV at ff before them).

Why it stays: at ff about 110 uA of flip current through 125 ohm gives the
13.7 mV. 10 mV needs 91 ohm, both devices about 37% wider, which adds about
9 fJ an access at tt (the select's gate and the driver's pre-driver loads),
where the energy_margin row leaves 1.8 fJ. Meeting it needs a write assist
(a negative low bitline, or a slower wordline edge at the fast corner), a
change of the write path beyond sizing.
