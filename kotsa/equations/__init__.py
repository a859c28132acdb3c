from kotsa.equations.common import (
    BOLTZMANN, DETECTOR, KELVIN, RECHARGE_END, SETTLED, Circuit, Condition, EquationError, Wiring, _spice_number,
    bisect, cached, charge_time, detector, inverter_threshold)
from kotsa.equations.bias import (
    bias_wakeup, nbias, reference_current, vcas, vcas_after_step, vcas_capacitance, vcas_current)
from kotsa.equations.control import driver, edge, logic_leakage, logic_levels, net_capacitance
from kotsa.equations.discriminator import (
    NOISE_GAMMA, detection, discriminator_delay, discriminator_delays, discriminator_threshold,
    jitter)
from kotsa.equations.anode import (
    added_capacitance, anode_after_step, anode_capacitance, anode_slope, idle_anode, idle_conductance, quench, recharge,
    sense_capacitance, sense_lag, sense_max, time_to_threshold)
from kotsa.equations.level_shifter import FLIP_RATIO, park_flip, shifter, shifter_edge, thin_oxide_drain_max
from kotsa.equations.holdoff import holdoff, holdoff_step, precharge, timer_threshold
from kotsa.equations.timeline import (
    PULSE_MARGIN, SUPPLY_STEP_LEAD, break_before_make, dead_time, enable_to_armed, largest_change, latency, latency_shift,
    held_anode, pulse_margin, quench_hold, recharge_rearm, release_margin, sleep_break, timeline)
from kotsa.equations.block import area, armed_current, sleep_current
from kotsa.equations.mismatch import (
    MISMATCH, PATH, latency_spread, matching_constants, root_sum_square, threshold_sigma)
