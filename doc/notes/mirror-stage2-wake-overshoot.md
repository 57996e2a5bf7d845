# Stage-2 overshoot with a sharp qc release

After the qc clamp was made to let go at once (two inverters after the RC delay), the stage-2 current overshot by 11 to 20% at every corner and crossing (transient from the en-low operating point, schematic). Once free, qc2 rose at I_ref/C_X, 0.12 V/ns with 6.6 pF, faster than the 0.18 mA of I_pu2 could lift vb2 and the capacitance behind the choke, so the follower turned off and qc ran past its working level. We raised I_pu2 to 0.26 mA at tt and C_X of stage 2 to 12 pF, which brought the overshoot to 2.7% or less, and later raised I_pu2 to 0.33 mA (9 units) for the supply tone.
