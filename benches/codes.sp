* static codes from the parameters cap and tail, each bit behind 100 ohm
vcap0 cap0_s 0 {vdd * (cap - 2 * floor(cap / 2))}
vcap1 cap1_s 0 {vdd * (floor(cap / 2) - 2 * floor(cap / 4))}
vcap2 cap2_s 0 {vdd * floor(cap / 4)}
rcap0 cap0_s cap0 100
rcap1 cap1_s cap1 100
rcap2 cap2_s cap2 100
vtail0 tail0_s 0 {vdd * (tail - 2 * floor(tail / 2))}
vtail1 tail1_s 0 {vdd * (floor(tail / 2) - 2 * floor(tail / 4))}
vtail2 tail2_s 0 {vdd * (floor(tail / 4) - 2 * floor(tail / 8))}
vtail3 tail3_s 0 {vdd * floor(tail / 8)}
rtail0 tail0_s tail0 100
rtail1 tail1_s tail1 100
rtail2 tail2_s tail2 100
rtail3 tail3_s tail3 100
