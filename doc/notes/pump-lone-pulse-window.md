# PW_DET: window on lone pulses for the reference loss

A reference lost in LOCKED leaves DN on alone until `wide` freezes the pump, and the model
counted six invariant 1 failures per loss at the typical defaults (see the note on lane
periods after a reference loss). Its runs put the limit near 220 ps from DN's rise to the
freeze. A window on the whole pulse must stay above the PFD's reset overlap (337, 470 and
254 ps at tt, slow and fast), so it cannot reach 220 ps at any corner.

The window now sees UP on alone and DN on alone, never the two together. The PFD's overlap
never reaches it, so the threshold no longer depends on the overlap, and the PFD was left as
it is. PW_DET is now of the project's own transistors. Each side is a three-input NAND of
the pulse, its copy delayed by two minimum inverters, and the other pulse's complement. Both
windows feed a NAND latch whose output is `wide` itself, so `wide` rises two gates after
the line. The kit cells needed seven gates besides the window (440 ps from DN to `wide` at
tt with one buf_1 as the window). The window's NMOS stack has the delayed input at the top, so
its lower nodes are already low when the window opens. That and a lighter latch stack
took 30 ps off the freeze at tt.

The gates that load `up` were kept small, because the pump times UP from `up` and DN from
`dnb`. With 3 um window inputs on `up` and `dn` the static offset at tt moved from +2.5 to
+6.6 ps, and with the final sizes it is +3.2 ps (pump bench charge sweep, tt, schematic).

The table gives the final figures. Flag is the shortest UP pulse alone that sets the latch,
freeze is DN's rise to `wide` on a reference loss, and excursion is the peak vtune step. The
old figures are those of the note on the shorter window. Every run is the pump bench,
schematic.

| Corner | Flag | Freeze | Excursion | Old freeze / excursion |
|---|---|---|---|---|
| tt | 180 ps | 222 ps | 11.8 mV | 575 ps / 36.7 mV |
| slow | 282 ps | 313 ps | 15.3 mV | 809 ps / 46.8 mV |
| fast | 129 ps | 161 ps | 9.8 mV | 419 ps / 30.1 mV |

A lone pulse shorter than the flag can still lift `wide` for a moment without latching
it. In a bench of PW_DET alone (a 10 fF load on `wide`), `wide` first passes vdd/2 for a
lone pulse between 60 and 70 ps at fast (0.53 V at 70 ps), near 100 ps at tt, and above
120 ps at slow. Locked phase errors stay under about 20 ps. The pump bench's skew sweep
(plus and minus 20 ps at three vtune levels) never lifted `wide` at any corner
(`lock_wide` 0), and the loop bench's charge cycles of plus and minus 50 ps at fast lifted
it to 113 mV, so the fast corner has the least room.

The other pump figures at tt, slow and fast are listed below (pump bench, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Reference spur | -73.7 dBc | -68.7 dBc | -76.3 dBc |
| Release step | +0.42 mV | +0.78 mV | +0.50 mV |
| Static offset at vdd/2 / worst | +3.2 / +9.8 ps | -0.2 / -5.3 ps | +11.2 / +18.5 ps |
| PFD reset overlap | 338 ps | 471 ps | 253 ps |
| wide_held | 1 | 1 | 1 |

The PFD was left as it is, so its dead zone and overlap did not change. The pump bench's
test pulses now start at 50 ps, because a 25 ps pulse did not pass the bench's drivers at
slow. The planted latch fault (the latch's feedback taken from the clear) gives
wide_held 0 in the lock case at tt.

In the model, PW_DET now flags a lone pulse, and its default threshold is the tt freeze
(223 ps). The logic bench's loss_locked scenario gave 0 failures at 157, 219 and 223 ps,
2 at 226 ps, 3 at 250 ps and 4 at 307 ps (model, typical defaults otherwise, bench_ip),
so the tt margin is only a few picoseconds when the freeze is taken as the time DN charges
the filter. The charge itself leaves more, because the tt excursion (11.8 mV) is well
below the 16.6 mV that 223 ps gives the model's filter. At slow the freeze of 313 ps is
past the limit on the same reading, while the slow excursion of 15.3 mV is not, although
the slow VCO gain at the lock point is about 10 % higher (272 against 258 MHz/V). The model
bench does not yet take the threshold from the pump bench at its corner, so its default
is used at every corner.

The sequencer's phase check now allows a lone pulse up to the flag instead of the
threshold less the overlap (105 ps before). The logic bench's cold starts still lock in
11.2 to 16.5 us with no FAIL line at model thresholds of 60 and 100 ps.

The model bench at tt (blocks on the schematic, with the new PW_DET and AMP_DET) counted
no invariant failure in the logic bench, the cold starts or the spur runs
(invariant_failures 0, lock_us 13.34, frac_spur_dbc -49.47). It used a default threshold
of 219 ps, the tt freeze before the input gates were made smaller. The slow and fast model benches were not run.

With the model bench's tt parameter file and the final threshold of 223 ps, the logic bench
counted 2 invariant 1 failures in each of the four losses in LOCKED (8 in all), lane
periods of 492.80 ps against 492.31 ps, which is the 0.1 % limit itself (model, bench_ip,
every scenario). At 219 ps it counted none. A wider latch output took only 5 ps more off
the freeze at tt (pwstep deck, PW_DET alone) and was not kept. The reference loss is
therefore met at tt only at the edge on this reading, and not yet at slow.

The clean-clone sign-off run of commit 6fd4741 measured the freeze at 222, 313
and 161 ps and counted 4, 20 and 0 invariant 1 failures at tt, slow and fast
(model bench, schematic blocks), every one after a reference loss in LOCKED,
with lane periods of 492.80 to 492.97 ps. The next step is a shorter lone-pulse
window at slow, where the 313 ps freeze lets vtune move 15.3 mV.
