WIGMAT loop bench
* ============================================================================
* loop.sp: closed loop on 63+j83 ohm from code 0
* ============================================================================

.param freq=900e6 rload=63 xload=83

.include $ROOT/benches/include/network.sp
.include $ROOT/benches/include/loop_drive.sp
.end
