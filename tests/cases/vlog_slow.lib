/* ignis_carry_slow_1p08V_125C: vlog_xor2_1 at the slow corner; the cell_fall of A when B has its least value, 0.150 ns, where the tests move it */
library (ignis_carry_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  cell (vlog_xor2_1) {
    area : 17.2368;
    pin (X) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.055, 0.250, 0.780", \
            "0.095, 0.290, 0.820", \
            "0.410, 0.620, 1.130" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.060, 0.205, 0.580", \
            "0.110, 0.255, 0.630", \
            "0.425, 0.580, 0.960" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.068, 0.275, 0.830", \
            "0.115, 0.320, 0.880", \
            "0.455, 0.660, 1.200" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.150, 0.260, 0.600", \
            "0.230, 0.300, 0.640", \
            "0.420, 0.560, 0.940" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.057, 0.255, 0.790", \
            "0.098, 0.296, 0.830", \
            "0.420, 0.628, 1.140" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.062, 0.208, 0.586", \
            "0.111, 0.258, 0.636", \
            "0.430, 0.582, 0.970" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.070, 0.282, 0.840", \
            "0.119, 0.325, 0.890", \
            "0.462, 0.668, 1.215" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.066, 0.222, 0.612", \
            "0.114, 0.271, 0.655", \
            "0.443, 0.597, 0.997" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0049;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0046;
    }
  }
}
