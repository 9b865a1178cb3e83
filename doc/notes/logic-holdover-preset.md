# Logic: ACQUIRE after HOLD preset vtune while the pump was frozen

HOLD returned to ACQUIRE, whose entry preset vtune to mid window before the
pump was released. The model's second invariant requires the filter's charge
to stay within 5 mV of its frozen value from the loss of the reference until
the pump is released, as the plan's review asks for holdover. The logic bench
found the charge moved by 5.4 to 5.7 mV in loss_acquire, loss_calibrate and
loss_locked.

Fix: the entry to ACQUIRE from HOLD aligns the PFD but keeps the held vtune.
Entries after a start, a band search or a band step still preset it.

Figures (model, typical defaults): no invariant failure of the second kind in
loss_acquire, loss_calibrate and loss_locked, and lock 4.44 to 4.45 us after the
reference returns in each.
