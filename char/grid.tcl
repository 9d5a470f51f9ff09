# Index grid and thresholds shared by every table of the library

namespace eval grid {
    # Input slew, 20-80 %, in ns
    variable slews {0.01 0.025 0.05 0.1 0.25 0.6 1.5}

    # Output load in pF
    variable loads {0.0005 0.0015 0.005 0.012 0.03 0.07 0.16}

    # Thresholds in percent of the swing
    variable delay_threshold 50
    variable slew_lower 20
    variable slew_upper 80

    # Input pin capacitance is taken at this point
    variable capacitance_slew 0.05
    variable capacitance_load 0.005
}
