* bandgap VREF over the trim codes
vsup vddio 0 pwl(0 0 1u {vdd})
vgnd vss 0 0

* step the code from 0 to 15, 40 us a code, after 240 us for start-up at code 0
vtrim0 trim0 0 pwl(0 0 240u 0 240.016u {vdd} 280u {vdd} 280.016u 0 320u 0 320.016u {vdd} 360u {vdd} 360.016u 0 400u 0 400.016u {vdd} 440u {vdd} 440.016u 0 480u 0 480.016u {vdd} 520u {vdd} 520.016u 0 560u 0 560.016u {vdd} 600u {vdd} 600.016u 0 640u 0 640.016u {vdd} 680u {vdd} 680.016u 0 720u 0 720.016u {vdd} 760u {vdd} 760.016u 0 800u 0 800.016u {vdd})
vtrim1 trim1 0 pwl(0 0 280u 0 280.016u {vdd} 360u {vdd} 360.016u 0 440u 0 440.016u {vdd} 520u {vdd} 520.016u 0 600u 0 600.016u {vdd} 680u {vdd} 680.016u 0 760u 0 760.016u {vdd})
vtrim2 trim2 0 pwl(0 0 360u 0 360.016u {vdd} 520u {vdd} 520.016u 0 680u 0 680.016u {vdd})
vtrim3 trim3 0 pwl(0 0 520u 0 520.016u {vdd})
xdut vddio vss trim0 trim1 trim2 trim3 vref pbias bandgap

* one W=2 L=10 copy, as the other blocks take it
xcopy copy pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
vcopy copy 0 1.5
cw_vref vref 0 30f
cw_pbias pbias 0 40f

* tight tolerance, since a step is 6 mV and its spread is read to 0.1 %
.option reltol=1e-5 vntol=1e-8
.tran 50n 840u
.meas tran vref_code0 avg v(vref) from=232u to=238.4u
.meas tran vref_code1 avg v(vref) from=272u to=278.4u
.meas tran vref_code2 avg v(vref) from=312u to=318.4u
.meas tran vref_code3 avg v(vref) from=352u to=358.4u
.meas tran vref_code4 avg v(vref) from=392u to=398.4u
.meas tran vref_code5 avg v(vref) from=432u to=438.4u
.meas tran vref_code6 avg v(vref) from=472u to=478.4u
.meas tran vref_code7 avg v(vref) from=512u to=518.4u
.meas tran vref_code8 avg v(vref) from=552u to=558.4u
.meas tran vref_code9 avg v(vref) from=592u to=598.4u
.meas tran vref_code10 avg v(vref) from=632u to=638.4u
.meas tran vref_code11 avg v(vref) from=672u to=678.4u
.meas tran vref_code12 avg v(vref) from=712u to=718.4u
.meas tran vref_code13 avg v(vref) from=752u to=758.4u
.meas tran vref_code14 avg v(vref) from=792u to=798.4u
.meas tran vref_code15 avg v(vref) from=832u to=838.4u
.meas tran step0_mv param='1000*(vref_code1-vref_code0)'
.meas tran step1_mv param='1000*(vref_code2-vref_code1)'
.meas tran step2_mv param='1000*(vref_code3-vref_code2)'
.meas tran step3_mv param='1000*(vref_code4-vref_code3)'
.meas tran step4_mv param='1000*(vref_code5-vref_code4)'
.meas tran step5_mv param='1000*(vref_code6-vref_code5)'
.meas tran step6_mv param='1000*(vref_code7-vref_code6)'
.meas tran step7_mv param='1000*(vref_code8-vref_code7)'
.meas tran step8_mv param='1000*(vref_code9-vref_code8)'
.meas tran step9_mv param='1000*(vref_code10-vref_code9)'
.meas tran step10_mv param='1000*(vref_code11-vref_code10)'
.meas tran step11_mv param='1000*(vref_code12-vref_code11)'
.meas tran step12_mv param='1000*(vref_code13-vref_code12)'
.meas tran step13_mv param='1000*(vref_code14-vref_code13)'
.meas tran step14_mv param='1000*(vref_code15-vref_code14)'
.meas tran vref_mid param='(vref_code7+vref_code8)/2'
.meas tran step_mv param='1000*(vref_code15-vref_code0)/15'
.meas tran step_min_mv param='min(min(min(min(step0_mv,step1_mv),min(step2_mv,step3_mv)),min(min(step4_mv,step5_mv),min(step6_mv,step7_mv))),min(min(min(step8_mv,step9_mv),min(step10_mv,step11_mv)),min(min(step12_mv,step13_mv),step14_mv)))'
.meas tran step_max_mv param='max(max(max(max(step0_mv,step1_mv),max(step2_mv,step3_mv)),max(max(step4_mv,step5_mv),max(step6_mv,step7_mv))),max(max(max(step8_mv,step9_mv),max(step10_mv,step11_mv)),max(max(step12_mv,step13_mv),step14_mv)))'
.meas tran step_spread_pct param='100*(step_max_mv-step_min_mv)/step_mv'
.meas tran copy_a avg i(vcopy) from=552u to=558.4u
.meas tran supply_a avg i(vsup) from=552u to=558.4u
.meas tran copy_ua param='copy_a*1e6'
.meas tran bandgap_ua param='-supply_a*1e6-copy_ua'
.save v(vref) i(vcopy) i(vsup)
.end
