# Bias mirror accuracy

The reference current is vref / 60 kOhm from a strong-inversion PMOS driver, copied once into the NMOS master and from there into a PMOS master. Both masters and all their copies are low-voltage cascoded, so every copy sees the drain voltage of its master.

## Weak-inversion mirrors without cascodes

Without cascodes the NMOS master (drain at 0.76 V) copied 12.44 uA from a diode at 0.32 V carrying 10.55 uA. Every block current came out 25% high (12.5 uA instead of 10 uA), and the DAC1 gate lines carried 5.19 uA instead of 4.17 uA, which would move the integrator coefficient by the same amount. In weak inversion the drain-induced threshold shift acts exponentially, so a 0.44 V drain difference is enough.

The cascodes brought the copies within 2%. The short PMOS copy of the driver still read 5% high because its drain sat at 0.32 V against 0.6 V on the driver. A PMOS follower (xmcc) with its gate on the NMOS cascode node now holds that drain near 0.63 V, and the copies read 10.1 uA, 4.21 uA (DAC1 nmos line) and 4.19 uA (DAC1 pmos line) at typical.
