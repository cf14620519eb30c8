* Supplies, trim code 3 and the output load
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VTRIM0 trim0_source 0 {vddd}
VTRIM1 trim1_source 0 {vddd}
VTRIM2 trim2_source 0 0
RTRIM0 trim0_source trim0 1k noisy=0
RTRIM1 trim1_source trim1 1k noisy=0
RTRIM2 trim2_source trim2 1k noisy=0
CLOAD out 0 5p
