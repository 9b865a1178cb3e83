# Divider layout: ground tie beside the gate strap

The first layout tied the bottom side of each clock device's guard ring to the
ground rail with one wide Metal1 block. The kit's deck then flagged M1.e at the
four clock devices (0.16 um where 0.22 um is needed). The generator leaves
0.16 um between the ring's Metal1 and the lower gate strap, which passes M1.b
while the ring is a narrow line. The wide block made the ring a wide line over
more than 1 um of parallel run, so the wider spacing rule applied.

Fix: four Metal1 strips 0.2 um wide per device replace the block, so the ring
stays narrow beside the gate strap. DRC is clean after the change.
