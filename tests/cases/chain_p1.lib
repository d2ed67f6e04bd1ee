/* ecl_buf_conv_p1 alone, cut from an earlier lib/ecl_typ_27C.lib of python -m ecl.characterise */
library (ecl_typ_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.4;
  nom_temperature : 27;
  operating_conditions (ecl_typ_27C) {
    process : 1;
    voltage : 3.4;
    temperature : 27;
  }
  default_operating_conditions : ecl_typ_27C;
  voltage_map (VCC, 3.4);
  voltage_map (VEE, 0);
  input_threshold_pct_rise : 37.46;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 37.46;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.035, 0.055, 0.08, 0.12, 0.18, 0.27, 0.4, 0.58, 0.8");
    index_2 ("0.002, 0.008, 0.02, 0.04, 0.07, 0.11, 0.17, 0.25, 0.35");
  }
  cell (ecl_buf_conv_p1) {
    area : 685.8432;
    cell_leakage_power : 989.83;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.004425;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "A";
      max_capacitance : 0.35;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_11x9) {
          values ( \
            "0.02817, 0.02973, 0.03256, 0.03655, 0.04145, 0.04682, 0.05358, 0.06122, 0.06960", \
            "0.02828, 0.02978, 0.03257, 0.03654, 0.04142, 0.04679, 0.05356, 0.06119, 0.06957", \
            "0.02897, 0.03050, 0.03328, 0.03723, 0.04212, 0.04749, 0.05426, 0.06194, 0.07032", \
            "0.03027, 0.03179, 0.03458, 0.03850, 0.04333, 0.04872, 0.05551, 0.06319, 0.07159", \
            "0.03177, 0.03331, 0.03608, 0.04000, 0.04485, 0.05024, 0.05707, 0.06479, 0.07331", \
            "0.03367, 0.03522, 0.03802, 0.04201, 0.04696, 0.05246, 0.05938, 0.06730, 0.07588", \
            "0.03565, 0.03724, 0.04008, 0.04420, 0.04936, 0.05511, 0.06235, 0.07059, 0.07947", \
            "0.03736, 0.03900, 0.04198, 0.04631, 0.05183, 0.05800, 0.06583, 0.07463, 0.08406", \
            "0.03877, 0.04045, 0.04356, 0.04818, 0.05415, 0.06093, 0.06954, 0.07923, 0.08964", \
            "0.04014, 0.04184, 0.04504, 0.04990, 0.05636, 0.06382, 0.07341, 0.08430, 0.09598", \
            "0.04149, 0.04322, 0.04643, 0.05151, 0.05840, 0.06665, 0.07711, 0.08922, 0.10224" \
          );
        }
        cell_fall (delay_11x9) {
          values ( \
            "0.06472, 0.06875, 0.07919, 0.10018, 0.13501, 0.18346, 0.25736, 0.35648, 0.48056", \
            "0.05880, 0.06282, 0.07323, 0.09421, 0.12910, 0.17763, 0.25161, 0.35076, 0.47493", \
            "0.05432, 0.05838, 0.06898, 0.09019, 0.12532, 0.17404, 0.24817, 0.34743, 0.47163", \
            "0.05127, 0.05568, 0.06675, 0.08840, 0.12377, 0.17269, 0.24695, 0.34629, 0.47055", \
            "0.05037, 0.05463, 0.06564, 0.08738, 0.12286, 0.17180, 0.24607, 0.34545, 0.46973", \
            "0.05055, 0.05456, 0.06478, 0.08558, 0.12068, 0.16940, 0.24351, 0.34285, 0.46710", \
            "0.04966, 0.05330, 0.06273, 0.08233, 0.11598, 0.16410, 0.23787, 0.33694, 0.46103", \
            "0.04704, 0.05003, 0.05811, 0.07582, 0.10739, 0.15375, 0.22657, 0.32514, 0.44888", \
            "0.04287, 0.04510, 0.05122, 0.06573, 0.09364, 0.13677, 0.20696, 0.30409, 0.42712", \
            "0.03987, 0.04181, 0.04610, 0.05599, 0.07741, 0.11403, 0.17827, 0.27150, 0.39261", \
            "0.03953, 0.04144, 0.04546, 0.05286, 0.06748, 0.09486, 0.14833, 0.23324, 0.34894" \
          );
        }
        rise_transition (delay_11x9) {
          values ( \
            "0.04700, 0.04697, 0.04701, 0.04836, 0.05104, 0.05525, 0.06147, 0.06951, 0.07977", \
            "0.04868, 0.04863, 0.04879, 0.04984, 0.05245, 0.05643, 0.06260, 0.07058, 0.08061", \
            "0.05179, 0.05179, 0.05170, 0.05271, 0.05509, 0.05880, 0.06465, 0.07245, 0.08229", \
            "0.05625, 0.05606, 0.05585, 0.05657, 0.05874, 0.06217, 0.06769, 0.07532, 0.08487", \
            "0.06137, 0.06120, 0.06115, 0.06180, 0.06357, 0.06666, 0.07187, 0.07915, 0.08853", \
            "0.07058, 0.07042, 0.07042, 0.07081, 0.07213, 0.07497, 0.07945, 0.08627, 0.09503", \
            "0.08577, 0.08560, 0.08545, 0.08564, 0.08687, 0.08900, 0.09304, 0.09884, 0.10705", \
            "0.11105, 0.11025, 0.11000, 0.11014, 0.11109, 0.11253, 0.11580, 0.12109, 0.12850", \
            "0.14906, 0.14866, 0.14824, 0.14823, 0.14895, 0.15008, 0.15279, 0.15734, 0.16399", \
            "0.20389, 0.20376, 0.20316, 0.20320, 0.20371, 0.20478, 0.20672, 0.21055, 0.21696", \
            "0.27320, 0.27298, 0.27272, 0.27234, 0.27254, 0.27326, 0.27575, 0.27922, 0.28463" \
          );
        }
        fall_transition (delay_11x9) {
          values ( \
            "0.04604, 0.04581, 0.05263, 0.07721, 0.12205, 0.18455, 0.27921, 0.40526, 0.56313", \
            "0.04625, 0.04598, 0.05280, 0.07725, 0.12208, 0.18455, 0.27916, 0.40532, 0.56289", \
            "0.04538, 0.04528, 0.05245, 0.07703, 0.12209, 0.18459, 0.27937, 0.40538, 0.56316", \
            "0.04259, 0.04274, 0.05084, 0.07669, 0.12201, 0.18466, 0.27934, 0.40542, 0.56304", \
            "0.03809, 0.03893, 0.04910, 0.07616, 0.12206, 0.18481, 0.27966, 0.40552, 0.56308", \
            "0.03760, 0.03870, 0.04834, 0.07555, 0.12173, 0.18496, 0.27966, 0.40563, 0.56340", \
            "0.04656, 0.04661, 0.05305, 0.07607, 0.12133, 0.18462, 0.28018, 0.40567, 0.56376", \
            "0.06548, 0.06475, 0.06662, 0.08295, 0.12225, 0.18419, 0.27956, 0.40550, 0.56425", \
            "0.10141, 0.10085, 0.10009, 0.10507, 0.13208, 0.18603, 0.27878, 0.40494, 0.56317", \
            "0.15977, 0.15946, 0.15863, 0.15881, 0.16745, 0.20274, 0.28236, 0.40482, 0.56336", \
            "0.23630, 0.23606, 0.23546, 0.23458, 0.23656, 0.25116, 0.30493, 0.41101, 0.56265" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "!A";
      max_capacitance : 0.35;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x9) {
          values ( \
            "0.03713, 0.03876, 0.04167, 0.04578, 0.05082, 0.05641, 0.06346, 0.07142, 0.08013", \
            "0.03244, 0.03403, 0.03687, 0.04089, 0.04591, 0.05148, 0.05852, 0.06654, 0.07526", \
            "0.02990, 0.03142, 0.03417, 0.03813, 0.04312, 0.04869, 0.05576, 0.06379, 0.07253", \
            "0.02940, 0.03098, 0.03382, 0.03786, 0.04289, 0.04852, 0.05561, 0.06366, 0.07244", \
            "0.03067, 0.03225, 0.03508, 0.03907, 0.04409, 0.04973, 0.05687, 0.06497, 0.07378", \
            "0.03353, 0.03508, 0.03792, 0.04200, 0.04706, 0.05269, 0.05977, 0.06790, 0.07675", \
            "0.03684, 0.03839, 0.04123, 0.04542, 0.05073, 0.05661, 0.06397, 0.07225, 0.08125", \
            "0.03943, 0.04105, 0.04399, 0.04832, 0.05391, 0.06024, 0.06821, 0.07713, 0.08669", \
            "0.04078, 0.04247, 0.04561, 0.05022, 0.05622, 0.06308, 0.07188, 0.08171, 0.09223", \
            "0.04154, 0.04323, 0.04646, 0.05137, 0.05788, 0.06544, 0.07519, 0.08619, 0.09801", \
            "0.04232, 0.04401, 0.04728, 0.05232, 0.05925, 0.06748, 0.07823, 0.09041, 0.10363" \
          );
        }
        cell_fall (delay_11x9) {
          values ( \
            "0.03147, 0.03687, 0.04951, 0.07281, 0.10945, 0.15911, 0.23385, 0.33349, 0.45799", \
            "0.03282, 0.03855, 0.05158, 0.07517, 0.11202, 0.16180, 0.23661, 0.33625, 0.46078", \
            "0.03641, 0.04139, 0.05390, 0.07740, 0.11427, 0.16409, 0.23894, 0.33860, 0.46309", \
            "0.03989, 0.04459, 0.05606, 0.07865, 0.11533, 0.16515, 0.24004, 0.33971, 0.46419", \
            "0.04239, 0.04679, 0.05771, 0.07926, 0.11515, 0.16487, 0.23979, 0.33946, 0.46396", \
            "0.04454, 0.04848, 0.05852, 0.07898, 0.11354, 0.16243, 0.23730, 0.33705, 0.46149", \
            "0.04582, 0.04921, 0.05800, 0.07667, 0.10957, 0.15697, 0.23082, 0.33052, 0.45497", \
            "0.04588, 0.04868, 0.05588, 0.07181, 0.10163, 0.14671, 0.21868, 0.31714, 0.44143", \
            "0.04529, 0.04758, 0.05313, 0.06560, 0.09040, 0.13078, 0.19895, 0.29502, 0.41770", \
            "0.04522, 0.04729, 0.05180, 0.06113, 0.07991, 0.11256, 0.17289, 0.26343, 0.38300", \
            "0.04604, 0.04803, 0.05218, 0.06004, 0.07456, 0.09984, 0.14894, 0.22937, 0.34175" \
          );
        }
        rise_transition (delay_11x9) {
          values ( \
            "0.05701, 0.05696, 0.05715, 0.05849, 0.06137, 0.06561, 0.07195, 0.08028, 0.09059", \
            "0.06276, 0.06253, 0.06243, 0.06313, 0.06544, 0.06926, 0.07507, 0.08328, 0.09318", \
            "0.07204, 0.07185, 0.07158, 0.07192, 0.07360, 0.07651, 0.08148, 0.08877, 0.09799", \
            "0.08417, 0.08395, 0.08337, 0.08310, 0.08374, 0.08557, 0.08974, 0.09591, 0.10461", \
            "0.09672, 0.09660, 0.09627, 0.09530, 0.09508, 0.09595, 0.09888, 0.10406, 0.11185", \
            "0.10806, 0.10816, 0.10839, 0.10794, 0.10776, 0.10820, 0.11037, 0.11478, 0.12162", \
            "0.11466, 0.11463, 0.11475, 0.11566, 0.11695, 0.11900, 0.12207, 0.12688, 0.13379", \
            "0.13243, 0.13192, 0.13152, 0.13225, 0.13311, 0.13514, 0.13858, 0.14393, 0.15115", \
            "0.16591, 0.16569, 0.16476, 0.16471, 0.16531, 0.16680, 0.16974, 0.17441, 0.18148", \
            "0.21752, 0.21695, 0.21699, 0.21667, 0.21703, 0.21832, 0.22076, 0.22475, 0.23060", \
            "0.28416, 0.28400, 0.28430, 0.28403, 0.28429, 0.28488, 0.28742, 0.29142, 0.29672" \
          );
        }
        fall_transition (delay_11x9) {
          values ( \
            "0.02792, 0.03212, 0.04672, 0.07678, 0.12442, 0.18822, 0.28345, 0.40957, 0.56674", \
            "0.02467, 0.03006, 0.04608, 0.07669, 0.12450, 0.18846, 0.28355, 0.40951, 0.56680", \
            "0.02284, 0.02865, 0.04505, 0.07641, 0.12435, 0.18843, 0.28364, 0.40976, 0.56694", \
            "0.02605, 0.03002, 0.04473, 0.07556, 0.12394, 0.18860, 0.28358, 0.40996, 0.56705", \
            "0.03068, 0.03370, 0.04589, 0.07497, 0.12307, 0.18820, 0.28390, 0.40985, 0.56714", \
            "0.03800, 0.03992, 0.04957, 0.07547, 0.12185, 0.18664, 0.28339, 0.41025, 0.56740", \
            "0.05032, 0.05118, 0.05716, 0.07876, 0.12174, 0.18454, 0.28209, 0.40983, 0.56760", \
            "0.07232, 0.07242, 0.07473, 0.08849, 0.12519, 0.18437, 0.27881, 0.40835, 0.56710", \
            "0.10939, 0.10931, 0.10967, 0.11493, 0.13865, 0.18925, 0.27872, 0.40425, 0.56592", \
            "0.16627, 0.16604, 0.16601, 0.16714, 0.17727, 0.20991, 0.28588, 0.40516, 0.56073", \
            "0.23770, 0.23735, 0.23727, 0.23780, 0.24246, 0.25904, 0.31130, 0.41446, 0.56357" \
          );
        }
      }
    }
  }
}
