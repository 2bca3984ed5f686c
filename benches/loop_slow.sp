loop_slow: whole modulator at 3.2 MHz, 0.5 FS DC input
* ==============================================================================
* loop_slow.sp                  Whole modulator, slow range, DC input
* ==============================================================================
.param fclk    = 3.2e6
.param range   = 1
.param cycles  = 256
.param preroll = 0
.param tsettle = 2.5u
.include $ROOT/benches/loop_core.inc
.end
