/* lib_missing_table: a timing group without cell_fall, for the reader's test */
library (lib_missing_table) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.1");
  }
  cell (lib_buf_1) {
    area : 5.4432;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.1");
          values ( \
            "0.031, 0.412", \
            "0.058, 0.447" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.1");
          values ("0.021, 0.601", "0.05, 0.62");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
  }
}
