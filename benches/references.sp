* supplies, the quad's own supply, and references behind their source impedance
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vtune vtune_s 0 {tune}
rtune vtune_s vtune 100
vbvar vbvar_s 0 0.25
rbvar vbvar_s vbvar 100
vbsw vbsw_s 0 0.9
rbsw vbsw_s vbsw 100
vbbuf vbbuf_s 0 0.8
rbbuf vbbuf_s vbbuf 100
iref 0 iref 50u
rref iref 0 1meg
