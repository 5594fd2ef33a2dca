/*
 * rotary_slice_sky130 at process corner ss, 125 C, power-clock 1.8 V sine at 13.56 MHz.
 * Characterized by `rotary lib characterize` with our own ngspice runs
 * (models: sky130A/libs.tech/combined/sky130.lib.spice, section ss);
 * netlist: build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic C, style ngspice(hrhc)).
 * PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.
 */
library (rotary_slice_sky130__ss_125C) {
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
  nom_temperature : 125.0000;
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
      capacitance : 1.2927;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-11.3556");
        }
        fall_constraint (scalar) {
          values ("-18.4404");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("38.1003");
        }
        fall_constraint (scalar) {
          values ("-1.2221");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.3798;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-11.3147");
        }
        fall_constraint (scalar) {
          values ("-18.4270");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("37.9776");
        }
        fall_constraint (scalar) {
          values ("-1.2315");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 6.4226;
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
          values ("0.5618, 0.7246, 1.0000, 1.4219, 2.0506, 2.7486, 3.2973");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.7218, 14.6150, 14.3746, 13.9287, 13.2561, 12.5820, 12.1258");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0751, 0.0957, 0.1408, 0.2401, 0.4524, 0.7754, 1.0950");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1824, 15.2084, 15.2686, 15.4079, 15.7151, 16.1868, 16.6535");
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
          values ("0.5128, 0.6841, 0.9791, 1.4147, 2.0477, 2.7474, 3.2969");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.7334, 14.6110, 14.3432, 13.8727, 13.1914, 12.5199, 12.0674");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0688, 0.0881, 0.1308, 0.2259, 0.4325, 0.7509, 1.0676");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1724, 15.1961, 15.2518, 15.3830, 15.6790, 16.1415, 16.6027");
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
