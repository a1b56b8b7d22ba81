/* grotile Liberty at tt (3.3 V, 85 degC): grotile_array_16x16_b10 and grotile_precharge.
   Written by the characteriser, char/write_lib.py, from the runs of char/tile_char.spice and
   char/precharge_char.spice on the extracted netlists (make lib); do not edit. */
library (grotile_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 85;
  operating_conditions (tt) {
    process : 1;
    voltage : 3.3;
    temperature : 85;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  type (grotile_bus16) {
    base_type : array;
    data_type : bit;
    bit_width : 16;
    bit_from : 15;
    bit_to : 0;
    downto : true;
  }
  lu_table_template (grotile_tile_precharge) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.24, 0.6, 1.5");
    index_2 ("0, 25, 75, 200");
  }
  lu_table_template (grotile_cell_precharge) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.15, 0.3, 0.6, 1, 1.5");
    index_2 ("0, 5, 15, 40, 100, 200");
  }
  cell (grotile_precharge) {
    area : 27.6;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pin (PRE_N) {
      direction : input;
      capacitance : 9.39591;
      related_power_pin : VDD;
    }
    pin (BL) {
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      related_power_pin : VDD;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_cell_precharge) {
          values ("0.0522332, 0.0739051, 0.115988, 0.221635, 0.475791, 0.899564", \
            "0.0629942, 0.0980383, 0.145153, 0.250467, 0.504306, 0.927929", \
            "0.0586695, 0.11193, 0.182283, 0.298488, 0.551809, 0.975053", \
            "0.020471, 0.10266, 0.209359, 0.378963, 0.647416, 1.06982", \
            "-0.0563192, 0.0571765, 0.202987, 0.432748, 0.77245, 1.19708", \
            "-0.172522, -0.026074, 0.161542, 0.455046, 0.884669, 1.35684");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0407835, 0.0685195, 0.132394, 0.2946, 0.684348, 1.33412", \
            "0.0649093, 0.0909701, 0.141689, 0.294589, 0.68433, 1.33404", \
            "0.0879371, 0.128689, 0.182216, 0.310901, 0.683995, 1.33388", \
            "0.130831, 0.186657, 0.260737, 0.387684, 0.707512, 1.33316", \
            "0.179126, 0.252324, 0.347201, 0.505008, 0.792971, 1.35682", \
            "0.231779, 0.32401, 0.44107, 0.630801, 0.936946, 1.44175");
        }
      }
    }
    pin (BLB) {
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      related_power_pin : VDD;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_cell_precharge) {
          values ("0.0522332, 0.0739051, 0.115988, 0.221635, 0.475791, 0.899564", \
            "0.0629942, 0.0980383, 0.145153, 0.250467, 0.504306, 0.927929", \
            "0.0586695, 0.11193, 0.182283, 0.298488, 0.551809, 0.975053", \
            "0.020471, 0.10266, 0.209359, 0.378963, 0.647416, 1.06982", \
            "-0.0563192, 0.0571765, 0.202987, 0.432748, 0.77245, 1.19708", \
            "-0.172522, -0.026074, 0.161542, 0.455046, 0.884669, 1.35684");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0407835, 0.0685195, 0.132394, 0.2946, 0.684348, 1.33412", \
            "0.0649093, 0.0909701, 0.141689, 0.294589, 0.68433, 1.33404", \
            "0.0879371, 0.128689, 0.182216, 0.310901, 0.683995, 1.33388", \
            "0.130831, 0.186657, 0.260737, 0.387684, 0.707512, 1.33316", \
            "0.179126, 0.252324, 0.347201, 0.505008, 0.792971, 1.35682", \
            "0.231779, 0.32401, 0.44107, 0.630801, 0.936946, 1.44175");
        }
      }
    }
  }
  cell (grotile_array_16x16_b10) {
    area : 9979.42;
    dont_use : true;
    cell_leakage_power : 18.5279;
    leakage_power () {
      when : "PRE_N";
      value : 18.5279;
    }
    leakage_power () {
      when : "!PRE_N";
      value : 18.5279;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    bus (WL) {
      bus_type : grotile_bus16;
      direction : input;
      capacitance : 67.2926;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : input;
      capacitance : 152.201;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    bus (BL) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 28.0797;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.156144, 0.261443, 0.473243, 1.0029", \
            "0.213903, 0.31892, 0.530135, 1.05945", \
            "0.282622, 0.427623, 0.644787, 1.17285", \
            "0.287785, 0.536959, 0.880565, 1.45949");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.185909, 0.34769, 0.672668, 1.48483", \
            "0.203914, 0.350203, 0.672375, 1.48474", \
            "0.303595, 0.423178, 0.695746, 1.48398", \
            "0.504403, 0.674023, 0.924604, 1.56939");
        }
      }
    }
    bus (BLB) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 28.1557;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.155889, 0.261548, 0.47333, 1.0037", \
            "0.213618, 0.31903, 0.530225, 1.06024", \
            "0.282082, 0.427809, 0.644892, 1.17366", \
            "0.286729, 0.53744, 0.880806, 1.46033");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.185441, 0.348058, 0.673026, 1.48489", \
            "0.203529, 0.350548, 0.672723, 1.48481", \
            "0.303098, 0.423493, 0.696082, 1.48403", \
            "0.503421, 0.674371, 0.924893, 1.5694");
        }
      }
    }
  }
}
