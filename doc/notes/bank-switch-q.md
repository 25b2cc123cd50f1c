# Bank switch Q at ss_hot

The first bank unit used 120 um switches, sized for Q 46 at 4.5 GHz at tt. At ss_hot the on-resistance rises by about 40% and the switch Q fell to 31, under the 40 of the budget. The switches were widened to 180 um and the unit capacitor raised to 10.4 um square to keep the 2% step. An AC run of one unit on the schematic now gives Q 62 at tt, 41 at ss_hot and 84 at ff_cold, with 0.099 pF of on-to-off step a side at tt.
