/* two-cell library for the reader tests
   spans several lines */
library (probe_lib) {
  define(soak_hours, cell, float);
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (2, ff);  // trailing comment
  default_operating_conditions : hot;
  operating_conditions (hot) {
    voltage : 1.65;
    temperature : 85;
  }
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  voltage_map (VDD, 1.65);

  cell (nand_probe) {
    area : 3.25;
    soak_hours : 120;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin ("Z") {
      direction : "output";
      function : "!(A B)";
      timing () {
        related_pin : "A";
        cell_rise (tmpl_2x3) {
          index_1 ("0.1, 0.4");
          index_2 ("0.001, \
                    0.002, 0.008");
          values ("1.5, 2.5, 3.5", \
                  "4.5, 5.5, 6.5");
        }
      }
    }
  }

  cell ("buf_probe") {
    area : 1.5e+1;
  }
}
