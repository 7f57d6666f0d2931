library ("dorow_hd272__ss_100C_1v60") {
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
  default_operating_conditions : "ss_100C_1v60";
  nom_process : 1.0;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWR", 1.6);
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
    area : 3.7536;
    cell_leakage_power : 1.417220835;
    leakage_power () {
      when : "!A";
      value : 0.00911167;
    }
    leakage_power () {
      when : "A";
      value : 2.82533;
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
      capacitance : 0.00245095;
      rise_capacitance : 0.0024507875;
      fall_capacitance : 0.0024511125;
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
          values("0.0234544, 0.0298984, 0.0462775, 0.0886799, 0.2008260, 0.4997150, 1.2976000", \
            "0.0281683, 0.0345442, 0.0510262, 0.0936933, 0.2060410, 0.5050320, 1.3029600", \
            "0.0397390, 0.0465978, 0.0627972, 0.1055320, 0.2181370, 0.5173070, 1.3153200", \
            "0.0559087, 0.0673813, 0.0901442, 0.1337590, 0.2463280, 0.5456890, 1.3438400", \
            "0.0750470, 0.0935655, 0.1307550, 0.1961140, 0.3124360, 0.6115090, 1.4097000", \
            "0.0952764, 0.1230660, 0.1811600, 0.2870390, 0.4592350, 0.7648260, 1.5621500", \
            "0.1125580, 0.1519370, 0.2368760, 0.3996350, 0.6778810, 1.1130700, 1.9161500");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0194881, 0.0281793, 0.0513862, 0.1133410, 0.2787640, 0.7204890, 1.9000400", \
            "0.0194935, 0.0281819, 0.0513868, 0.1133430, 0.2787660, 0.7204900, 1.9000400", \
            "0.0250784, 0.0314678, 0.0518426, 0.1133460, 0.2787670, 0.7204910, 1.9000400", \
            "0.0420895, 0.0496299, 0.0651076, 0.1161370, 0.2787780, 0.7204930, 1.9000400", \
            "0.0700465, 0.0824260, 0.1061770, 0.1493750, 0.2851380, 0.7205110, 1.9000400", \
            "0.1146910, 0.1347280, 0.1754570, 0.2430580, 0.3594180, 0.7305020, 1.9000500", \
            "0.1941540, 0.2222080, 0.2846790, 0.3988280, 0.5791130, 0.8863420, 1.9113100");
        }
        cell_fall ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0191165, 0.0235506, 0.0348490, 0.0642133, 0.1420010, 0.3494090, 0.9031290", \
            "0.0240604, 0.0285610, 0.0400374, 0.0696031, 0.1475160, 0.3549830, 0.9087250", \
            "0.0348387, 0.0405289, 0.0524014, 0.0821574, 0.1602650, 0.3678360, 0.9216240", \
            "0.0506819, 0.0597875, 0.0781953, 0.1116000, 0.1898090, 0.3975160, 0.9513750", \
            "0.0732486, 0.0876935, 0.1170120, 0.1697030, 0.2585930, 0.4661680, 1.0200400", \
            "0.1048050, 0.1272670, 0.1732160, 0.2567530, 0.3960100, 0.6255290, 1.1787400", \
            "0.1482270, 0.1829130, 0.2531580, 0.3837740, 0.6035250, 0.9564460, 1.5465600");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0118724, 0.0172990, 0.0318104, 0.0705845, 0.1741330, 0.4506490, 1.1890400", \
            "0.0119672, 0.0173008, 0.0318122, 0.0705848, 0.1741330, 0.4506500, 1.1890400", \
            "0.0172685, 0.0209821, 0.0329710, 0.0705946, 0.1741360, 0.4506520, 1.1890400", \
            "0.0289437, 0.0346424, 0.0463810, 0.0756067, 0.1741430, 0.4506600, 1.1890500", \
            "0.0503024, 0.0590165, 0.0765931, 0.1089800, 0.1863210, 0.4506790, 1.1890600", \
            "0.0888454, 0.1031310, 0.1291620, 0.1785570, 0.2633900, 0.4743910, 1.1891400", \
            "0.1642520, 0.1830930, 0.2250560, 0.3008190, 0.4293150, 0.6446450, 1.2281800");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0061983, 0.0073694, 0.0103443, 0.0180496, 0.0384453, 0.0928182, 0.2379709", \
            "0.0060279, 0.0071932, 0.0102037, 0.0179712, 0.0384105, 0.0928038, 0.2379629", \
            "0.0059277, 0.0070566, 0.0100381, 0.0178400, 0.0383436, 0.0927734, 0.2379485", \
            "0.0059739, 0.0070567, 0.0099552, 0.0177010, 0.0382309, 0.0927158, 0.2379261", \
            "0.0063023, 0.0073314, 0.0101358, 0.0177274, 0.0381492, 0.0926390, 0.2378797", \
            "0.0073071, 0.0082613, 0.0109229, 0.0182970, 0.0384081, 0.0926790, 0.2378653", \
            "0.0099877, 0.0108344, 0.0132452, 0.0202397, 0.0398169, 0.0934230, 0.2381469");
        }
        fall_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("-0.0013099, -0.0022932, -0.0050532, -0.0126113, -0.0329358, -0.0872735, -0.2323988", \
            "-0.0015150, -0.0024723, -0.0051746, -0.0126735, -0.0329616, -0.0872833, -0.2324024", \
            "-0.0017208, -0.0026878, -0.0053621, -0.0127890, -0.0330159, -0.0873055, -0.2324108", \
            "-0.0018243, -0.0028356, -0.0055561, -0.0129618, -0.0331148, -0.0873498, -0.2324286", \
            "-0.0016637, -0.0027511, -0.0055908, -0.0130981, -0.0332474, -0.0874227, -0.2324603", \
            "-0.0008380, -0.0020342, -0.0051040, -0.0128965, -0.0332528, -0.0874754, -0.2324911", \
            "0.0017135, 0.0003176, -0.0031630, -0.0115586, -0.0325494, -0.0871992, -0.2323902");
        }
      }
    }
  }
  cell ("dorow_tap_1") {
    area : 1.2512;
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
