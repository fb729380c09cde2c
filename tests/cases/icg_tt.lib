/* chl_icg_x1 at tt: the least offsets at which the schematic met each criterion of the icg_gate bench, bisected to 0.4 ps, plus 1 ps and rounded up to 0.1 ps */
library (chlkgen_tt) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  cell (chl_icg_x1) {
    pin (GATE) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1501, 0.1237, 0.1812", \
            "0.2940, 0.2603, 0.2918", \
            "0.5603, 0.5229, 0.5284" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1014, 0.2406, 0.4449", \
            "0.2266, 0.3449, 0.5584", \
            "0.3819, 0.4907, 0.7452" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0755, -0.0572, -0.0583", \
            "-0.2187, -0.1641, -0.1385", \
            "-0.4662, -0.3963, -0.3194" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0828, -0.2308, -0.4325", \
            "-0.1971, -0.3340, -0.5457", \
            "-0.3106, -0.4725, -0.7303" \
          );
        }
      }
    }
  }
}
