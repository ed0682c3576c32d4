# Frequency lock start-up

## Replica above fs/2 after release

In the first version the replica V-to-I took its inputs from vcmref, which is 0 V at release. Both local amplifiers of the V-to-I were dead, their outputs were held high, and the V-to-I delivered the top of its range. The replica ring7 then counted 10 to 13 per clock, above fs/2 (a count of 7). The samplers read the folded count (14 minus the count), which is below 3.5, so the pump raised vtune towards less capacitance and the ring ran faster still. At typical it recovered only when the V-to-I settled, with vtune at 1.1 V and lock reached after 0.7 us.

Two changes remove the fold:

- The replica inputs sit on the vref pin, which the bench holds at 0.6 V before release, so its amplifiers start alive.
- The ring currents were lowered by a quarter so that the replica at its rest current should count below 7 even at the top of the vtune range (at the earlier current it counted 6.95 at 1.2 V, typical). The replica tuning bench prints the count at both ends of the range.

## Lock offset from pump ratio

The pump holds 3.5 units against one unit per replica bit. With the uncascoded mirrors the loop settled at a count of 4.05 (bits and ring period agreed), because the reference source and the sink units came from mirrors with different errors. The cascoded mirrors of the bias block fix the ratio (see the note on mirror accuracy).

## Cascode bias that could not start

When the NMOS cascode gate (vnc) was fed from the cascoded PMOS master, neither master could conduct before the other: after release vnc stayed at 0 V, the PMOS master gate stayed at vdd and every block current stayed at zero, so the replica V-to-I never started. vnc now takes about 5 uA from a small copy of the reference driver (xmfn), whose gate the reference amplifier sets without any cascode. The PMOS cascode gate (vpc) takes 5 uA instead of 0.83 uA, and the PMOS mirror fingers were halved to 1 um by 0.5 um, which brought every block current within 1% of its final value 230 ns after release at typical, against more than 400 ns before.
