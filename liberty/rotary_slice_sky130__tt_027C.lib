/*
 * rotary_slice_sky130 at process corner tt, 27 C, power-clock 1.8 V sine at 13.56 MHz.
 * Characterized by `rotary lib characterize` with our own ngspice runs
 * (models: sky130A/libs.tech/combined/sky130.lib.spice, section tt);
 * netlist: build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic C, style ngspice()).
 * PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.
 */
library (rotary_slice_sky130__tt_027C) {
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
  default_max_capacitance : 20.0000;
  nom_process : 1;
  nom_temperature : 27.0000;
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
      capacitance : 1.1907;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-12.6266");
        }
        fall_constraint (scalar) {
          values ("-18.3278");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("38.3315");
        }
        fall_constraint (scalar) {
          values ("-0.6946");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.2398;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-12.5939");
        }
        fall_constraint (scalar) {
          values ("-18.3236");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("38.2167");
        }
        fall_constraint (scalar) {
          values ("-0.7493");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 10.4654;
    }
    pin (X) {
      direction : output;
      max_capacitance : 20.0000;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("1.1589, 1.3213, 1.5732, 1.9702, 2.5597, 3.2058, 3.7107");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.2220, 13.9881, 13.6450, 13.1789, 12.5784, 12.0255, 11.6720");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0603, 0.0814, 0.1299, 0.2440, 0.5039, 0.9180, 1.3463");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1698, 15.1990, 15.2702, 15.4470, 15.8648, 16.5416, 17.2483");
        }
      }
    }
    pin (X_N) {
      direction : output;
      max_capacitance : 20.0000;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("1.1194, 1.3013, 1.5661, 1.9655, 2.5572, 3.2046, 3.7101");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.1075, 13.8667, 13.5203, 13.0608, 12.4783, 11.9424, 11.5987");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0557, 0.0756, 0.1212, 0.2298, 0.4811, 0.8866, 1.3079");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1624, 15.1892, 15.2548, 15.4208, 15.8217, 16.4814, 17.1741");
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
