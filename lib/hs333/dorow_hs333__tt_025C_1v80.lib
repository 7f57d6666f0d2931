library ("dorow_hs333__tt_025C_1v80") {
  /* dorow: characterized with ngspice on Magic-extracted netlists with parasitics */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_cell_leakage_power : 0.0;
  default_leakage_power_density : 0.0;
  default_fanout_load : 1.0;
  default_operating_conditions : "tt_025C_1v80";
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  cell ("dorow_inv_1") {
    area : 4.7952;
    cell_leakage_power : 0.255546985;
    leakage_power () {
      when : "!A";
      value : 0.00344497;
    }
    leakage_power () {
      when : "A";
      value : 0.507649;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0026759861;
      rise_capacitance : 0.0026758222;
      fall_capacitance : 0.00267615;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.181284;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0187036, 0.0238018, 0.0367938, 0.0701863, 0.1580320, 0.3918240, 1.0157700", \
            "0.0234947, 0.0283913, 0.0412806, 0.0748432, 0.1629270, 0.3968610, 1.0208700", \
            "0.0333771, 0.0397490, 0.0528381, 0.0861464, 0.1743750, 0.4085170, 1.0326500", \
            "0.0466238, 0.0565898, 0.0767957, 0.1136640, 0.2013970, 0.4355780, 1.0598400", \
            "0.0645640, 0.0794719, 0.1106200, 0.1678410, 0.2655860, 0.4987670, 1.1228100", \
            "0.0917155, 0.1122960, 0.1570950, 0.2442770, 0.3945730, 0.6472780, 1.2691900", \
            "0.1371250, 0.1647980, 0.2264180, 0.3498450, 0.5784410, 0.9593770, 1.6116100");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0151413, 0.0219677, 0.0401904, 0.0888317, 0.2187010, 0.5654860, 1.4915100", \
            "0.0157513, 0.0219829, 0.0401900, 0.0888328, 0.2187030, 0.5654880, 1.4915100", \
            "0.0235633, 0.0277913, 0.0423046, 0.0888378, 0.2187060, 0.5654890, 1.4915100", \
            "0.0375445, 0.0446123, 0.0588645, 0.0955181, 0.2187110, 0.5654920, 1.4915100", \
            "0.0601848, 0.0715411, 0.0939985, 0.1343170, 0.2333510, 0.5655100, 1.4915200", \
            "0.0984664, 0.1146180, 0.1494180, 0.2144290, 0.3200500, 0.5923580, 1.4915700", \
            "0.1747610, 0.1966210, 0.2438470, 0.3412550, 0.5094760, 0.7797390, 1.5346800");
        }
        cell_fall ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0136045, 0.0165437, 0.0240217, 0.0433773, 0.0945601, 0.2309680, 0.5951130", \
            "0.0180818, 0.0211429, 0.0286910, 0.0481768, 0.0994521, 0.2359070, 0.6000690", \
            "0.0244710, 0.0294210, 0.0394753, 0.0594160, 0.1107850, 0.2473060, 0.6115010", \
            "0.0318514, 0.0395695, 0.0553658, 0.0841037, 0.1371660, 0.2736730, 0.6378820", \
            "0.0386831, 0.0504432, 0.0746248, 0.1194130, 0.1953500, 0.3348820, 0.6988540", \
            "0.0402575, 0.0578770, 0.0943181, 0.1626650, 0.2802620, 0.4732660, 0.8402090", \
            "0.0251456, 0.0497309, 0.1035800, 0.2059750, 0.3856090, 0.6845050, 1.1668800");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0077413, 0.0112618, 0.0206738, 0.0458256, 0.1129980, 0.2923740, 0.7713700", \
            "0.0091855, 0.0120174, 0.0206936, 0.0458272, 0.1129990, 0.2923750, 0.7713700", \
            "0.0151615, 0.0183633, 0.0252060, 0.0466386, 0.1130030, 0.2923770, 0.7713710", \
            "0.0254972, 0.0303999, 0.0403741, 0.0591697, 0.1152210, 0.2923870, 0.7713760", \
            "0.0441289, 0.0516467, 0.0666212, 0.0944315, 0.1440650, 0.2961450, 0.7714010", \
            "0.0805809, 0.0909150, 0.1128290, 0.1541420, 0.2273280, 0.3576230, 0.7757230", \
            "0.1573980, 0.1699850, 0.2023720, 0.2614090, 0.3695390, 0.5544620, 0.8993460");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0079099, 0.0094182, 0.0132496, 0.0230804, 0.0489422, 0.1177786, 0.3014989", \
            "0.0077171, 0.0091761, 0.0130032, 0.0229101, 0.0488576, 0.1177426, 0.3014827", \
            "0.0076943, 0.0090875, 0.0128124, 0.0226866, 0.0487120, 0.1176706, 0.3014485", \
            "0.0079669, 0.0092969, 0.0128869, 0.0225858, 0.0485390, 0.1175554, 0.3013963", \
            "0.0088941, 0.0101422, 0.0135724, 0.0230010, 0.0486258, 0.1174870, 0.3013243", \
            "0.0114510, 0.0125551, 0.0157349, 0.0247461, 0.0497722, 0.1179766, 0.3014593", \
            "0.0179845, 0.0188671, 0.0215213, 0.0298326, 0.0538598, 0.1206820, 0.3027877");
        }
        fall_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("-0.0019490, -0.0031814, -0.0066502, -0.0161969, -0.0419093, -0.1106826, -0.2943731", \
            "-0.0022142, -0.0034282, -0.0068329, -0.0162949, -0.0419526, -0.1106988, -0.2943795", \
            "-0.0024389, -0.0036825, -0.0070838, -0.0164668, -0.0420380, -0.1107356, -0.2943931", \
            "-0.0024552, -0.0037831, -0.0072809, -0.0166878, -0.0421826, -0.1108037, -0.2944218", \
            "-0.0018527, -0.0033365, -0.0071021, -0.0167481, -0.0423245, -0.1108987, -0.2944656", \
            "0.0004641, -0.0012773, -0.0056187, -0.0159906, -0.0420879, -0.1108757, -0.2944748", \
            "0.0069051, 0.0047577, -0.0003472, -0.0122538, -0.0401297, -0.1100107, -0.2941219");
        }
      }
    }
  }
  cell ("dorow_tap_1") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}
