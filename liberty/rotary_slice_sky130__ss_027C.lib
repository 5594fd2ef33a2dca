/*
 * rotary_slice_sky130 at process corner ss, 27 C, power-clock 1.8 V sine at 13.56 MHz.
 * Characterized by `rotary lib characterize` with our own ngspice runs
 * (models: sky130A/libs.tech/combined/sky130.lib.spice, section ss);
 * netlist: build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic C, style ngspice(hrhc)).
 * PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.
 */
library (rotary_slice_sky130__ss_027C) {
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
  default_max_capacitance : 18.1484;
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
      capacitance : 1.3046;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-11.1714");
        }
        fall_constraint (scalar) {
          values ("-18.4404");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("37.6254");
        }
        fall_constraint (scalar) {
          values ("1.7958");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.3812;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-11.1313");
        }
        fall_constraint (scalar) {
          values ("-18.4284");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("37.4670");
        }
        fall_constraint (scalar) {
          values ("2.0065");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 14.2082;
    }
    pin (X) {
      direction : output;
      max_capacitance : 18.1484;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("2.2966, 2.4368, 2.6773, 3.0702, 3.6664, 4.3308, 4.8554");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("12.7146, 12.4895, 12.1936, 11.8157, 11.3682, 11.0137, 10.8424");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0941, 0.1281, 0.2094, 0.4141, 0.9302, 1.9305, 3.1457");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.2190, 15.2710, 15.4020, 15.7484, 16.6556, 18.4707, 20.7181");
        }
      }
    }
    pin (X_N) {
      direction : output;
      max_capacitance : 19.0750;
      max_transition : 20.0000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("2.2702, 2.4321, 2.6739, 3.0667, 3.6640, 4.3294, 4.8545");
        }
        rise_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("12.3982, 12.1902, 11.9117, 11.5619, 11.1557, 10.8356, 10.6833");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("0.0852, 0.1160, 0.1901, 0.3783, 0.8599, 1.7961, 2.9577");
        }
        fall_transition (rs_load_7) {
          index_1 ("0.5000, 1.0000, 2.0000, 4.0000, 8.0000, 14.0000, 20.0000");
          values ("15.2040, 15.2500, 15.3668, 15.6808, 16.5195, 18.2067, 20.3469");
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
