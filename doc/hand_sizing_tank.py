# ------------------------------------------------------------------------------
# hand_sizing_tank.py : tank modes for the hand-sizing note
# ------------------------------------------------------------------------------
# .venv/bin/python doc/hand_sizing_tank.py   prints the table of section 2

from howlsize import tank

PARALLEL_PF = (1.0, 1.25, 1.5, 2.2)


if __name__ == "__main__":
    the_tank = tank.load_tank()
    print(f"{'Cp pF':>6} {'Cs pF':>6} {'mode':>6} {'f GHz':>7} {'Rp ohm':>7} {'C_eff pF':>9}")
    for cp in PARALLEL_PF:
        for cs in tank.sensor_range(the_tank):
            for found in tank.modes(the_tank, cs, cp * 1e-12):
                print(f"{cp:6.2f} {cs * 1e12:6.3f} {found.name:>6} {found.f0_hz / 1e9:7.3f} {found.rp_ohm:7.0f} "
                      f"{found.c_eff_f * 1e12:9.3f}")
