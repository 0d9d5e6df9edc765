/* ignis_carry_typ_1p20V_25C: vlog_xor2_1 at the typical corner, cell_rise and cell_fall only, for the Verilog writer's tests */
library (ignis_carry_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
            "0.040, 0.180, 0.560", \
            "0.070, 0.210, 0.590", \
            "0.300, 0.450, 0.820" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.045, 0.150, 0.420", \
            "0.080, 0.185, 0.455", \
            "0.310, 0.420, 0.700" \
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
            "0.050, 0.200, 0.600", \
            "0.085, 0.232, 0.640", \
            "0.330, 0.480, 0.870" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.048, 0.160, 0.440", \
            "0.082, 0.194, 0.470", \
            "0.320, 0.430, 0.720" \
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
            "0.042, 0.185, 0.570", \
            "0.072, 0.215, 0.600", \
            "0.305, 0.455, 0.830" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.046, 0.152, 0.425", \
            "0.081, 0.187, 0.460", \
            "0.312, 0.422, 0.705" \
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
            "0.052, 0.205, 0.610", \
            "0.087, 0.236, 0.645", \
            "0.335, 0.485, 0.880" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0248, 0.4392, 3.3432");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.049, 0.162, 0.445", \
            "0.083, 0.197, 0.475", \
            "0.322, 0.433, 0.725" \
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
