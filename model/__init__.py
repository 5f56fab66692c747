from .loop import PARAMETERS, Loop, ParameterError, density, read_parameters, settling_residual, simulate
from .spectrum import coherent_tone, sndr, sndr_osr64_db, sndr_osr256_db
