Squill stretcher and output buffer output noise in read and in write

* supplies
VDD st_vdd 0 {vdd}

* bias block
XBIAS st_vdd 0 st_vbn st_vbp st_vmid st_vls st_vth bias

* static phase levels
VHIGH st_high 0 {vdd}

* read, hold node held, loop closed through the buffer
VHOLD st_r_hold 0 dc 1.0 ac 1
XREAD st_r_hold st_r_hold st_r_hold st_r_drive st_r_out 0 0 st_high st_high st_high 0 st_vbn st_vbp st_vdd 0 stretcher
XRBUF st_r_drive st_r_out st_r_out st_vbn st_vbp st_vdd 0 output_buffer
CR st_r_out 0 5p

* write, driver conducting 10 uA into a bench sink at the hold node
VIN st_w_in 0 dc 1.0 ac 1
XWRITE st_w_in st_w_hold st_w_hold st_w_drive st_w_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XWBUF st_w_drive st_w_out st_w_out st_vbn st_vbp st_vdd 0 output_buffer
IW st_w_hold 0 10u
CW st_w_out 0 5p

.control
set num_threads=1
op
noise v(st_r_out) VHOLD dec 20 1k 100meg
let read_vrms = onoise_total
echo "noise_read_vrms = $&read_vrms"
noise v(st_w_out) VIN dec 20 1k 100meg
let write_vrms = onoise_total
echo "noise_write_vrms = $&write_vrms"
.endc
.end
