/* A kit Liberty cut down to what the grid reads: the thresholds and the drive cell's first table. */
library (kit_small) {
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
          index_2 ("0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007");
        }
      }
    }
  }
}
