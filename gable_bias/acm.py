"""Unified current-control model (UICM) relations of the ACM MOSFET model."""
import numpy as np
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def F(i):
    """(VP - VS(D))/phi_t at forward (reverse) inversion level i."""
    i = np.asarray(i, dtype=float)
    if np.any(i <= 0):
        raise ValueError(f"inversion level must be positive, got {i}")
    root = np.sqrt(1.0 + i)
    return root - 2.0 + np.log(root - 1.0)


def F_inverse(v):
    """Inversion level i with F(i) = v: with z = sqrt(1+i) - 1, z + ln z = v + 1."""
    z = np.real(lambertw(np.exp(np.asarray(v, dtype=float) + 1.0)))
    return (1.0 + z) ** 2 - 1.0


def gms(i_s, inversion, phi_t):
    """Source (or drain, with the reverse level) transconductance, ACM form."""
    return 2.0 * i_s / phi_t * (np.sqrt(1.0 + inversion) - 1.0)


def vo(vth, n, phi_t, if1):
    """Magnitude of VSG of a device at if1 with source at bulk: VO = VTH + n*phi_t*F(if1)."""
    return vth + n * phi_t * F(if1)


def linear_region_levels(if_source, vds_over_phit):
    """Forward and reverse levels of a device with its drain vds_over_phit thermal voltages off the source."""
    ir = F_inverse(F(if_source) - vds_over_phit)
    return if_source, ir


def gm_over_id_ratio(if_source, vds_over_phit):
    """gm/ID as a share of its weak-inversion maximum 1/(n*phi_t), in the linear region."""
    i_f, i_r = linear_region_levels(if_source, vds_over_phit)
    return 2.0 * (np.sqrt(1.0 + i_f) - np.sqrt(1.0 + i_r)) / (i_f - i_r)


def extraction_constants(if_source=3.0, vds_over_phit=0.5):
    """k_gm and k_id of the gm/ID method: the gm/ID share and ID/(IS) at VGS = VTH."""
    i_f, i_r = linear_region_levels(if_source, vds_over_phit)
    return float(gm_over_id_ratio(if_source, vds_over_phit)), float(i_f - i_r)
