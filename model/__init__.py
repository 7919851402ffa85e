# ==================================================================================================
# __init__.py  error and noise model of the weight multiplier
# ==================================================================================================
from .dynamics import Dynamics, opamp_poles
from .figures import agreement_pct, code_error_pct, dnl_steps, gain_error_pct, msb_dnl_lsb, transfer
from .multiplier import FS, LSB, Ladder, Multiplier, element_names, elements
from .params import ModelError, need, read, write

__all__ = ["Dynamics", "FS", "LSB", "Ladder", "ModelError", "Multiplier", "agreement_pct", "code_error_pct",
           "dnl_steps", "element_names", "elements", "gain_error_pct", "msb_dnl_lsb", "need",
           "opamp_poles", "read", "transfer", "write"]
