* The cells of bench sfdr_slow
* goush_clock
* goush_bias
* goush_core
