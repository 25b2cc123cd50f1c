# Buffer gain with the LO common mode near VDD

The quad needs its gates 0.20 to 0.26 V below VDD under swing (0.97 V at tt, 0.88 V at ss_cold, 1.13 V at ff_cold in the closed-loop scratch runs). A load that must stay below VDD cannot swing more than its DC drop, so the PMOS load currents run partly in triode and the LO node carries about 250 fF (two quad switches, the replica, the pair drains, the PMOS drains and wire).

The small-signal gain from the tank to the quad's gates is therefore 1.0 at tt and ss_cold (schematic, .ac at the closed-loop operating point), short of 1.3. A 50% larger pair and tail raised it only to 1.13. The LO swing still reaches 0.65 Vppd from 0.75 Vppd of tank swing, and 0.83 Vppd in the whole circuit at tt, because the buffer limits. A fix needs the quad's gate bias to be decoupled from the buffer's output common mode (for example AC coupling into the quad with the loop setting the gate bias through rppd), which changes the architecture and needs a review.
