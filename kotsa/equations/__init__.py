from kotsa.equations.common import (
    BOLTZMANN, DETECTOR, KELVIN, RECHARGE_END, SETTLED, Circuit, Condition, EquationError, Wiring, _spice_number,
    bisect, cached, charge_time, detector, inverter_threshold)
from kotsa.equations.bias import bias_wakeup, nbias, reference_current, vcas, vcas_current
from kotsa.equations.control import driver, edge, logic_leakage, logic_levels, net_capacitance
from kotsa.equations.discriminator import (
    NOISE_GAMMA, discriminator_delay, discriminator_delays, discriminator_release, discriminator_threshold, jitter)
from kotsa.equations.anode import (
    added_capacitance, anode_capacitance, anode_slope, quench, recharge, sense_capacitance, sense_lag, sense_max,
    time_to_threshold)
from kotsa.equations.level_shifter import FLIP_RATIO, shifter, shifter_edge, thin_oxide_drain_max
from kotsa.equations.holdoff import holdoff, holdoff_step, precharge, timer_threshold
from kotsa.equations.timeline import (
    break_before_make, dead_time, enable_to_armed, latency, latency_shift, pulse_margin, quench_hold,
    release_margin, timeline)
from kotsa.equations.block import area, armed_current, sleep_current
