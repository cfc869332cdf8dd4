library (small) {
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  cell (inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        rise_transition (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.06, 0.12", \
            "0.06, 0.12" \
          );
        }
        cell_fall (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.05, 0.15", \
            "0.25, 0.35" \
          );
        }
        fall_transition (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.03, 0.09", \
            "0.03, 0.09" \
          );
        }
      }
    }
  }
}
