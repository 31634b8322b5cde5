"""IEEE noise factor from an ngspice .noise run, with the noise of the lossy board lines added.

Reference: R. Fujimoto, "Foundation of S-Parameter and Silicon High-Frequency Amplifier", section 3.2
(noise factor and the noise of a lossy two-port).

The .noise run refers all noise to the port-1 source (inoise, V/sqrt(Hz)), with both port resistors
noiseless, so the source's own noise is 4 k T0 Rs and all the rest is added noise. ngspice's LTRA lines
are silent in .noise: a lossy line at temperature T_board adds the noise of a passive two-port of
available loss L_a, (L_a - 1) T_board referred to its input, which is added here.
"""
import numpy as np

from meas import MeasError

K_BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                  # K, the IEEE reference temperature of the noise factor
R_SOURCE = 50.0             # ohm


def f_sim(inoise, rs=R_SOURCE):
    """F_sim = 1 + inoise^2 / (4 k T0 Rs): the added input-referred noise over the source's own."""
    return 1.0 + np.asarray(inoise) ** 2 / (4.0 * K_BOLTZMANN * T0 * rs)


def available_loss(s21, s22):
    """Available loss of a two-port fed from a matched (Z0) source:
        L_a = 1 / G_a = (1 - |S22|^2) / |S21|^2."""
    if np.any(np.abs(s21) == 0):
        raise MeasError("the network passes nothing (S21 = 0): its available loss is infinite")
    la = (1.0 - np.abs(s22) ** 2) / np.abs(s21) ** 2
    if np.any(la < 1.0 - 1e-6):
        raise MeasError(f"the board network shows gain (L_a = {np.min(la):.6g} < 1): a passive network "
                        "cannot; check the sign of the port currents and the port files")
    return la


def passive_f(la, t_board):
    """Noise factor of a passive two-port of available loss L_a at T_board: 1 + (L_a - 1) T_board / T0."""
    return 1.0 + (la - 1.0) * t_board / T0


def f_total(fsim, la, t_board):
    """F = F_sim + (L_a - 1) T_board / T0: the lines' own noise, referred to the input, added to the
    simulated chain in which the lines were silent."""
    return fsim + (la - 1.0) * t_board / T0


def db10(x):
    """10 log10 x."""
    x = np.asarray(x, float)
    if np.any(x <= 0):
        raise MeasError("10 log10 of a value that is not positive")
    return 10.0 * np.log10(x)


def kelvin(temp_c):
    """Corner temperature in kelvin."""
    t = float(temp_c) + 273.15
    if not t > 0:
        raise MeasError(f"temperature {temp_c} C is below absolute zero")
    return t
