/* small tables for the sta_gap tests, few enough to check a point against a written calculation */
library (dovetail_typ_27C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (dovetail_levelup) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.2, 0.5", \
                  "0.3, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.35, 0.65", \
                  "0.45, 0.75");
        }
      }
    }
  }
  cell (dovetail_taper_hv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.3, 0.6", \
                  "0.4, 0.7");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.5, 0.8", \
                  "0.6, 1.0");
        }
      }
    }
  }
  cell (dovetail_delay_fixed) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.45, 0.75", \
                  "0.55, 0.85");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.25, 0.55", \
                  "0.35, 0.65");
        }
      }
    }
  }
  cell (dovetail_taper_lv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.06, 0.16", \
                  "0.1, 0.2");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.25");
          index_2 ("0.01, 0.31");
          values ("0.05, 0.15", \
                  "0.09, 0.19");
        }
      }
    }
  }
}
