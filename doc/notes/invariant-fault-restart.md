# Invariant: hold judged across a restart from FAULT

The loss_fault scenario of the logic bench stops the reference in FAULT
(cause 5), restarts it and then writes CONTROL = 0x0001. The model counted
three invariant 2 failures there: the DTC gain changed at 281416.2 ns, when
the write loaded the presets, and the filter charge and vtune moved 5.1 mV at
283505.1 ns, when AMP_CHECK pulled vtune to its preset (model, typical
defaults, bench_ip, all scenarios). The check held the codes from the loss
until the pump was released, and the pump stays frozen from FAULT through
BIAS and AMP_CHECK to ACQUIRE.

The specification freezes the pump and the LMS and keeps their codes when
the reference is lost, and design review DR-5 asks that vtune and the gain
stay put from the loss until LOCKED is reached again through HOLD. A start
from FAULT or IDLE is the user's choice to load new presets and is no
holdover. The logic never loads presets on the way from HOLD to ACQUIRE.

Fix (in the check): the hold of invariant 2 also ends when the logic loads
presets for a new start (preset_load rising, signalled by ip_model). The
freeze check and the hold through HOLD are unchanged, and the invariant
testbench's loss_frozen and loss_open cases still pass and fail as before
(check_model.py). loss_fault counted no invariant 2 failure in the next full
run.
