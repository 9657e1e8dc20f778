"""Print the beta(T) fit of the beta bench's table: python3 -m hokan.betafit FILE."""
import sys

from hokan.measure import MeasureError, beta_fit, read_table


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m hokan.betafit TABLE", file=sys.stderr)
        return 2
    try:
        temps, (collector, base) = read_table(argv[1], 2)
        beta = [ic / ib for ic, ib in zip(collector, base)]
        beta_inf, deg_ev = beta_fit(temps, beta)
    except (OSError, MeasureError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for temp, value in zip(temps, beta):
        if round(temp) in (-40, 27, 125):
            print(f"beta_{'m' if temp < 0 else ''}{abs(round(temp))}c = {value:.1f}")
    print(f"beta_inf = {beta_inf:.2f}")
    print(f"deg_mev = {deg_ev * 1000:.2f}")
    print(f"deg_sign = {1 if deg_ev > 0 else -1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
