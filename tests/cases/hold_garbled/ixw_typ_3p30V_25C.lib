library (ixw_typ_3p30V_25C) {
  cell (ixw_dff_fb) {
    pin (CLK) {
      timing () {
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.0x4, 1.1, 1.2") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.0, 1.1, 1.2") ;
        }
      }
    }
  }
}
