/*
 * rotary_slice_sky130 at process corner tt, -40 C, power-clock 1.8 V sine at 13.56 MHz.
 * Characterized by `rotary lib characterize` with our own ngspice runs
 * (models: sky130A/libs.tech/combined/sky130.lib.spice, section tt);
 * netlist: build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic C, style ngspice()).
 * PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.
 */
library (rotary_slice_sky130__tt_n40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 50;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 50;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  default_max_transition : 20.0000;
  default_max_capacitance : 12.7558;
  nom_process : 1;
  nom_temperature : -40.0000;
  nom_voltage : 1.8000;
  voltage_map (VPB, 1.8000);
  voltage_map (VGND, 0.0000);
  lu_table_template (rs_load_7) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
  }
  cell (rs_ecrl_buf_1) {
    area : 17.8024;
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 1.1944;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-12.6154");
        }
        fall_constraint (scalar) {
          values ("-18.4376");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("37.9579");
        }
        fall_constraint (scalar) {
          values ("1.9625");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.2409;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-12.5954");
        }
        fall_constraint (scalar) {
          values ("-18.4309");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("37.8170");
        }
        fall_constraint (scalar) {
          values ("2.1594");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 17.3742;
    }
    pin (X) {
      direction : output;
      max_capacitance : 12.7558;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("2.4742, 2.6100, 2.8419, 3.2157, 3.7752, 4.3934, 4.8795");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("12.1280, 11.9370, 11.7115, 11.4397, 11.1357, 10.9273, 10.8661");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0742, 0.1074, 0.1944, 0.4438, 1.2197, 3.0604, 5.1203");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1968, 15.2496, 15.3965, 15.8412, 17.2856, 20.8073, 24.7693");
        }
      }
    }
    pin (X_N) {
      direction : output;
      max_capacitance : 13.4620;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("2.4518, 2.6040, 2.8363, 3.2110, 3.7723, 4.3917, 4.8784");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("11.8162, 11.6406, 11.4252, 11.1755, 10.9107, 10.7358, 10.6922");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0680, 0.0982, 0.1772, 0.4043, 1.1093, 2.8220, 4.8116");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1862, 15.2333, 15.3644, 15.7650, 17.0678, 20.3338, 24.1551");
        }
      }
    }
  }
  cell (rs_tap_1) {
    area : 7.6296;
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
  }
}
