# ==============================================================================
# __init__.py  Measurement package of the stimulator channel
# ==============================================================================

from .measure import (charge_error_pct, charge_per_phase, dnl_inl, edge_time,
                      end_event, last_cycle, mismatch_pct, residual_per_cycle,
                      settling_time)
from .waves import WaveError, read_table, read_wave, sample
