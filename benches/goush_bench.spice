* goush_bench

.include ../spice/goush.spice

.param period=10n start=1n
.param adc_close=0.65n adc_open=0.45n

* TIME STEP
* Trapezoidal integration with 100 ps steps between edges and the truncation error held to 3/7 of
* the default. It needs a third of the Newton iterations of the configuration's gear at 5 ps and
* is as close to gear at 2.5 ps. Gear at the default error and longer steps splits the ADC
* switch's charge differently and moves the ADC's sample by 0.06 mV.
.options method=trap trtol=3

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref iref 0 50u
rref iref 0 1meg

* CLOCK
* clk is high in track. Its first rise is at start, and each edge crosses vdd/2 50 ps after it begins.
vclk clock_source 0 pulse({vdd} 0 {start+period/2} 100p 100p {period/2-100p} {period})
rclk clock_source clk 50

* INPUT
rvin vin_source vin 50

* DEVICE UNDER TEST
xdut vin out outb clk iref vdd 0 goush

* ADC INPUT
* The ADC's switch closes adc_close after clk falls and opens adc_open after clk rises, with its
* gates 0.5 V beyond the rails as from the ADC's own bootstrapped driver.
vadcn adc_n_source 0 pulse({-0.5} {vdd+0.5} {start+period/2+adc_close} 100p 100p {period/2-adc_close+adc_open-100p} {period})
vadcp adc_p_source 0 pulse({vdd+0.5} {-0.5} {start+period/2+adc_close} 100p 100p {period/2-adc_close+adc_open-100p} {period})
radcn adc_n_source adc_n 50
radcp adc_p_source adc_p 50
xadc_n out adc_n adc_top 0 sg13_lv_nmos w=2u l=0.13u ng=1
xadc_p out adc_p adc_top vdd sg13_lv_pmos w=2u l=0.13u ng=1
xadc_c1 adc_top outb cap_cmim w=10u l=10u
xadc_c2 adc_top outb cap_cmim w=10u l=10u
xadc_w1 adc_top 0 cparasitic c=10f
xadc_w2 outb 0 cparasitic c=10f
