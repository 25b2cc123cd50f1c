# Frequency drift after start-up

Frequencies read over 25 to 40 ns after the start kick came out 3 to 10 MHz above the settled value. The varactor gate and well nodes are held only through their bias resistors, and the swing on the nonlinear varactors moves their average voltage, which then settles with the Rg Cc and Rt Ct time constants of about 9 ns. In a schematic transient of the tank at tt, capacitor code 4 and 0.6 V, the frequency over successive 10 ns windows was 4497, 4490, 4488, 4486, 4485.5 and 4485.2 MHz. The scratch tank runs therefore measure over 50 to 70 ns. A deck that reads the tuning curve earlier than about 45 ns after the oscillation settles will read a few MHz high.
