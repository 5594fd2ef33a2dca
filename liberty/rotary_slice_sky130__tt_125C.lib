/*
 * rotary_slice_sky130 at process corner tt, 125 C, power-clock 1.8 V sine at 13.56 MHz.
 * Characterized by `rotary lib characterize` with our own ngspice runs
 * (models: sky130A/libs.tech/combined/sky130.lib.spice, section tt);
 * netlist: build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic C, style ngspice()).
 * PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.
 */
library (rotary_slice_sky130__tt_125C) {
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
      capacitance : 1.1681;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-13.1089");
        }
        fall_constraint (scalar) {
          values ("-17.9516");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("38.8176");
        }
        fall_constraint (scalar) {
          values ("-2.3268");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.2391;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-13.0874");
        }
        fall_constraint (scalar) {
          values ("-17.9470");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("38.7285");
        }
        fall_constraint (scalar) {
          values ("-3.3734");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 5.3994;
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
          values ("0.1174, 0.1420, 0.2194, 0.4798, 1.0164, 1.6614, 2.1769");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.9445, 14.9130, 14.8470, 14.6857, 14.2623, 13.6542, 13.1709");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0517, 0.0661, 0.0974, 0.1649, 0.3062, 0.5192, 0.7282");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1536, 15.1701, 15.2083, 15.2948, 15.4817, 15.7650, 16.0418");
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
          values ("0.1093, 0.1328, 0.2062, 0.4695, 1.0115, 1.6592, 2.1758");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("14.9529, 14.9216, 14.8559, 14.6921, 14.2552, 13.6370, 13.1504");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0481, 0.0619, 0.0920, 0.1576, 0.2967, 0.5079, 0.7161");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.1479, 15.1634, 15.1994, 15.2823, 15.4647, 15.7447, 16.0198");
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
