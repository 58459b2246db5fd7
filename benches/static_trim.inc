* Gumtik trim pins held at a code

* hold code, cal and half step as logic levels through 1 kohm
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vdd * floor(code / 8)}
vcal cal_source 0 {vdd * calmode}
vhalf half_source 0 {vdd * halfmode}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rcal cal_source cal 1k
rhalf half_source half 1k
