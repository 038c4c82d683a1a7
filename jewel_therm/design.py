"""Nominal figures of the loop, as the circuit sets them."""
import math

BOLTZMANN_OVER_Q = 8.617333262e-5
F_REF = 1e6
V_REF = 0.6
CAP_RATIO = 4.0
K_RATIO = 8 / 7
# V_R over U_T ln 5 (ptat_vr at tt, 30 C) and the charge per period over C1 Vref (converter_charge at tt)
VR_OVER_IDEAL = 1.2555
Q_OVER_IDEAL = 1.053


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def lock_frequency(celsius, vr_over_ideal=VR_OVER_IDEAL, q_over_ideal=Q_OVER_IDEAL):
    """f_PTAT = k (C2/C1) (f_ref/Vref) V_R / q with V_R a fixed multiple of U_T ln 5."""
    return K_RATIO * CAP_RATIO * F_REF / V_REF * vr_over_ideal * thermal_voltage(celsius) * math.log(5) / q_over_ideal
