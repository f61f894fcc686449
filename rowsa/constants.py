"""Physical constants and the temperature of every run."""

# SI, exact since 2019
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS_K = 273.15

# the specification's one temperature, as the decks and the fit take it
TEMP_C = 27.0


def kelvin(celsius):
    return celsius + ZERO_CELSIUS_K


def thermal_voltage(kelvins):
    """kT/q in volts."""
    return BOLTZMANN * kelvins / CHARGE


UT = thermal_voltage(kelvin(TEMP_C))
