* ============================================================================
* returns.sp: bond wires of the two sample returns
* ============================================================================

linc_rtn INC_RTN inc_rtn_w 1n
rinc_rtn inc_rtn_w 0 0.5
lref_rtn REF_RTN ref_rtn_w 1n
rref_rtn ref_rtn_w 0 0.5
