/* grotile Liberty at ff (3.3 V, 85 degC): grotile_array_16x16_b10 and grotile_precharge.
   Written by the characteriser, char/write_lib.py, from the runs of char/tile_char.spice and
   char/precharge_char.spice on the extracted netlists (make lib); do not edit. */
library (grotile_ff) {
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
  operating_conditions (ff) {
    process : 1;
    voltage : 3.3;
    temperature : 85;
  }
  default_operating_conditions : ff;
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
      capacitance : 9.56951;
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
          values ("0.0488503, 0.0686529, 0.106991, 0.203065, 0.434559, 0.820588", \
            "0.0551833, 0.089411, 0.134864, 0.23094, 0.46222, 0.848144", \
            "0.044883, 0.0969195, 0.165492, 0.277173, 0.508108, 0.893792", \
            "-0.00436709, 0.0759592, 0.180143, 0.345728, 0.600156, 0.985318", \
            "-0.0953546, 0.0157185, 0.158433, 0.382704, 0.713782, 1.10784", \
            "-0.229137, -0.085346, 0.0983914, 0.385143, 0.804077, 1.26102");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0389351, 0.0633945, 0.120528, 0.269653, 0.627106, 1.22279", \
            "0.0591063, 0.0870776, 0.133095, 0.269866, 0.626921, 1.22275", \
            "0.0828662, 0.122592, 0.175828, 0.290785, 0.62663, 1.22259", \
            "0.122023, 0.178322, 0.25084, 0.373432, 0.658917, 1.22212", \
            "0.16801, 0.240961, 0.333783, 0.486849, 0.753674, 1.258", \
            "0.218068, 0.309509, 0.423729, 0.608155, 0.904991, 1.35607");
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
          values ("0.0488503, 0.0686529, 0.106991, 0.203065, 0.434559, 0.820588", \
            "0.0551833, 0.089411, 0.134864, 0.23094, 0.46222, 0.848144", \
            "0.044883, 0.0969195, 0.165492, 0.277173, 0.508108, 0.893792", \
            "-0.00436709, 0.0759592, 0.180143, 0.345728, 0.600156, 0.985318", \
            "-0.0953546, 0.0157185, 0.158433, 0.382704, 0.713782, 1.10784", \
            "-0.229137, -0.085346, 0.0983914, 0.385143, 0.804077, 1.26102");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0389351, 0.0633945, 0.120528, 0.269653, 0.627106, 1.22279", \
            "0.0591063, 0.0870776, 0.133095, 0.269866, 0.626921, 1.22275", \
            "0.0828662, 0.122592, 0.175828, 0.290785, 0.62663, 1.22259", \
            "0.122023, 0.178322, 0.25084, 0.373432, 0.658917, 1.22212", \
            "0.16801, 0.240961, 0.333783, 0.486849, 0.753674, 1.258", \
            "0.218068, 0.309509, 0.423729, 0.608155, 0.904991, 1.35607");
        }
      }
    }
  }
  cell (grotile_array_16x16_b10) {
    area : 9979.42;
    dont_use : true;
    cell_leakage_power : 37.1709;
    leakage_power () {
      when : "PRE_N";
      value : 37.1709;
    }
    leakage_power () {
      when : "!PRE_N";
      value : 37.1709;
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
      capacitance : 67.9972;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : input;
      capacitance : 155.164;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    bus (BL) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 27.2818;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.140625, 0.236603, 0.429511, 0.91202", \
            "0.196089, 0.292078, 0.484651, 0.966877", \
            "0.246882, 0.389674, 0.595035, 1.07652", \
            "0.213338, 0.459184, 0.796047, 1.35219");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.16587, 0.314399, 0.612501, 1.35721", \
            "0.189074, 0.31983, 0.612208, 1.35712", \
            "0.289039, 0.402029, 0.644855, 1.35642", \
            "0.480761, 0.646816, 0.890762, 1.46666");
        }
      }
    }
    bus (BLB) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 27.3604;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.140372, 0.236694, 0.429586, 0.91274", \
            "0.195793, 0.292181, 0.484728, 0.967598", \
            "0.246325, 0.389871, 0.595133, 1.07726", \
            "0.212246, 0.459691, 0.796299, 1.35298");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.165501, 0.314753, 0.612836, 1.35727", \
            "0.188697, 0.320162, 0.612535, 1.35719", \
            "0.288518, 0.402307, 0.645171, 1.35648", \
            "0.479738, 0.647141, 0.891041, 1.46668");
        }
      }
    }
  }
}
