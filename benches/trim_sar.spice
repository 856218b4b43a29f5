* trim bench: trim_sar and the tester around it

* tester: reset, start and the 100 kHz trim clock
* The first rising clock edge at 1 us takes start, and the code moves on each
* later rising edge, so the last bit is decided at 46 us and taken at 51 us.
Vrst rst_source 0 pwl(0 0 0.2u 0 0.205u {dvdd})
Vstart start_source 0 pwl(0 0 0.4u 0 0.405u {dvdd} 3u {dvdd} 3.005u 0)
Vclk clk_source 0 pulse(0 {dvdd} 1u 5n 5n 4.995u 10u)

* unfused part, fuse pins at the nominal code 16
Vfuse_high fuse_high 0 {dvdd}
Rfuse4 fuse_high fuse4 1k
Rfuse3 fuse3 0 1k
Rfuse2 fuse2 0 1k
Rfuse1 fuse1 0 1k
Rfuse0 fuse0 0 1k

* logic inputs
* One threshold at half DVDD: a bridge with a band between in_low and in_high gives
* an unknown level on a slow edge, and Verilog counts both 0 to x and x to 1 as
* rising edges, so one clock edge could step the SAR twice.
Alogic_in [fuse4 fuse3 fuse2 fuse1 fuse0 cmp_out start_source rst_source clk_source]
+ [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp_low d_start d_rst_n d_clk] logic_in
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* trim_sar, one input vector and one output vector, MSB first
Asar [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp_low d_start d_rst_n d_clk]
+ [d_done d_busy d_cmp_clk d_code4 d_code3 d_code2 d_code1 d_code0] trim_sar

* logic outputs at DVDD with 5 ns edges
Alogic_out [d_done d_busy d_cmp_clk d_code4 d_code3 d_code2 d_code1 d_code0]
+ [done busy_source ck_source t4_source t3_source t2_source t1_source t0_source] logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=5n t_fall=5n

* pins through their route and driver impedance
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rtm busy_source tm 1k
Rck ck_source ck 1k

* start the operating point near the enabled state
* Without this guess the operating point with the pull-down inhibit fell back to a transient at tt.
.include enabled_guess.spice
.nodeset v(xldo.xmacro.xpass.nbias)=0.65 v(xldo.xmacro.xpass.gsk)=0.65
