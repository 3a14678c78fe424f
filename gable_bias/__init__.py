"""gable-bias: MOSFET sizing from the all-region (UICM/ACM) model and inversion levels."""
__version__ = "0.1.0"
