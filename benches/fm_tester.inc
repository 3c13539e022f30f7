* fm_tester.inc: the SoC or production tester around fm_macro (needs .param tsettle and vdd)
aena_a2d [ENA WAIT] [dena dwait] fm_tester_a2d
.model fm_tester_a2d adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
await_late dwait dwait_late fm_tester_late
.model fm_tester_late d_buffer(rise_delay=500n fall_delay=1n)
asettle dwait dsettled fm_tester_timer
.model fm_tester_timer d_buffer(rise_delay={tsettle} fall_delay=1n)
anset dsettled dnsettled fm_tester_inv
.model fm_tester_inv d_inverter(rise_delay=1e-10 fall_delay=1e-10)
astop [dwait_late dnsettled] dstop fm_tester_and
.model fm_tester_and d_and(rise_delay=1e-10 fall_delay=1e-10)
anstop dstop dnstop fm_tester_inv
arun [dena dnstop] RUN fm_tester_and
asettled_d2a [dsettled] [SETTLED] fm_tester_d2a
.model fm_tester_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-9 t_fall=1e-9)
