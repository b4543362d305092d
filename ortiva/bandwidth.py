"""Transimpedance bandwidth figures."""

import argparse
import sys

import numpy as np

from ortiva.waves import WaveError, read_wrdata


def _log_interp(frequency, values, at):
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def response_figures(frequency, transimpedance, reference=1e6):
    """Measure a transimpedance sweep.

    ``reference`` is the frequency in Hz at which the low-frequency level is
    read (interpolated on log frequency), or None for the lowest point.
    Return a dict with:

    - zt_dbohm: the level at the reference, in dBohm
    - bw_mhz: the first downward crossing of 3 dB below that level above the
      reference, interpolated on log frequency
    - peaking_db: the largest rise above the reference level anywhere above the
      reference frequency, 0 if none
    - droop_db: the deepest dip before the -3 dB point that the response climbs
      back out of, measured from the lower of the reference level and the
      highest level reached after the dip and before the -3 dB point, 0 if none

    A plain roll-off has no droop, because nothing after it climbs back. A
    response that never falls 3 dB within the sweep raises WaveError.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transimpedance))

    # Check the sweep
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise WaveError("frequency and transimpedance differ in shape")
    if len(frequency) < 3:
        raise WaveError(f"{len(frequency)} frequency points, at least 3 needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise WaveError("the sweep holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveError("frequency must be positive and rise at every point")
    if np.any(magnitude <= 0):
        raise WaveError("the transimpedance is zero at some frequency")
    level = 20 * np.log10(magnitude)

    # Read the reference level
    if reference is None:
        reference = frequency[0]
    if not frequency[0] <= reference <= frequency[-1]:
        raise WaveError(
            f"reference {reference / 1e6:g} MHz lies outside the sweep "
            f"({frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz)"
        )
    reference_level = _log_interp(frequency, level, reference)

    # Start the band at the reference point
    above = frequency > reference
    band_frequency = np.concatenate([[reference], frequency[above]])
    band_level = np.concatenate([[reference_level], level[above]])

    # Find the first downward crossing of -3 dB
    target = reference_level - 3.0
    below = np.flatnonzero(band_level < target)
    if len(below) == 0:
        raise WaveError(
            f"the response never falls 3 dB below {reference_level:.2f} dBohm up to "
            f"{frequency[-1] / 1e6:g} MHz (sweep too short?)"
        )
    index = int(below[0])
    log_low, log_high = np.log10(band_frequency[index - 1]), np.log10(band_frequency[index])
    level_low, level_high = band_level[index - 1], band_level[index]
    fraction = (level_low - target) / (level_low - level_high)
    bandwidth = 10 ** (log_low + fraction * (log_high - log_low))

    # Measure peaking over the whole band
    peaking = max(0.0, float(np.max(band_level) - reference_level))

    # Measure droop before the -3 dB point
    in_band = band_level[:index]
    droop = 0.0
    if len(in_band) > 2:
        later_peak = np.maximum.accumulate(in_band[::-1])[::-1]
        recovery = np.minimum(reference_level, later_peak[2:])
        droop = max(0.0, float(np.max(recovery - in_band[1:-1])))

    return {
        "zt_dbohm": reference_level,
        "bw_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "droop_db": droop,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ortiva.bandwidth",
        description="Transimpedance, -3 dB bandwidth, peaking and droop from a wrdata AC sweep.",
    )
    parser.add_argument("file", help="wrdata file (looked up in $SIGNOFF_DIR if not found here)")
    parser.add_argument("column", help="complex transimpedance vector, in ohms")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    parser.add_argument("--reference-mhz", default="1",
                        help="frequency of the low-frequency level, or 'lowest' (default 1)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.reference_mhz == "lowest":
            reference = None
        else:
            try:
                reference = float(arguments.reference_mhz) * 1e6
            except ValueError:
                raise WaveError(f"--reference-mhz {arguments.reference_mhz}: not a number") from None
        waves = read_wrdata(arguments.file, columns=[arguments.column], min_rows=3)
        if waves.scale_name != "frequency":
            raise WaveError(f"{waves.path}: the scale is '{waves.scale_name}', not frequency")
        figures = response_figures(waves.scale, waves[arguments.column], reference)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
