WIGMAT loop_band bench
* ============================================================================
* loop_band.sp: closed loop on 63+j83 ohm at the band edges
* ============================================================================

* freq comes from the rows
.param rload=63 xload=83

.include $ROOT/benches/include/network.sp
.include $ROOT/benches/include/loop_drive.sp
.end
