loop_fast: whole modulator at 12.8 MHz, 0.5 FS DC input
* ==============================================================================
* loop_fast.sp                  Whole modulator, fast range, DC input
* ==============================================================================
.param fclk    = 12.8e6
.param range   = 0
.param cycles  = 256
.param preroll = 0
.param tsettle = 2.5u
.include $ROOT/benches/loop_core.inc
.end
