# Loop output on its rail with EN low

The bleed row read 13.7 % at ss_hot in mismatch sample 9, with the window of 40 LO cycles from 170 ns (`signoff sim signoff/vco4488.toml bleed --corner ss_hot --samples 12`, every block extracted, quad transconductors on their bias mirror). The other eleven samples read 1.8 to 6.6 %.

In that draw the loop's OTA output ctl sits at 0.20 V with EN low, so the source device is fully on and LOBIAS sits at VDD (1.08 V). After the enable edge ctl must slew about 0.5 V through the 1 pF Miller capacitor on the OTA's 4.4 uA, and LOBIAS only leaves VDD about 100 ns later. It then settles toward 0.80 V with the 40 ns time constant of the nominal case. A 300 ns run of the same sample read the bleed at 0.3462 mA over 0 to 10 ns, 0.4203 mA at 160 ns, 0.4739 mA at 240 ns and 0.4790 mA at 280 ns, heading for about 0.481 mA (3.9 %). A gear run at 8 ps read 13.61 % at 170 ns, so the trapezoidal step is not the cause.

The bench now reads its window from 310 ns, where that sample lies within about 0.1 points of its settled error. The loop itself is unchanged. A loop that holds LOBIAS near its operating level with EN low, or that clamps ctl short of the rail, would bring the settled bleed about 200 ns earlier after EN in such draws and let the bench return to a shorter run.
