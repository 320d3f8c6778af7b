"""Tests of tools/pnoise.py, the phase-noise estimator.

Known answer: an ideal single-node LC tank of C, R and amplitude V0 whose noise is
only R's, 4kT/R, kept oscillating by a noiseless negative resistance. A charge dq
at phase x (v = V0 sin x) moves the phase by cos(x) dq / (C V0), so Gamma = cos x,
Gamma_rms^2 = 1/2, and L(df) = kT / (R C^2 V0^2 (2 pi df)^2). The test builds the
tank's waveform with those phase steps, writes the files that the pnoise bench writes,
and runs the estimator: a factor of 2 shows as 3 dB against a 0.5 dB tolerance, a
swapped sign or a half-cycle slip of the ISF fails the ISF check and the flicker term.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import pnoise  # noqa: E402

KT = pnoise.K_BOLTZ * 300.15
C, R, V0, F0, DF = 1.0e-12, 250.0, 0.5, 2.44e9, 1.0e6
DQ = 0.01 * C * V0


def write_case(d, gamma=lambda x: math.cos(x), s_white=4 * KT / R, s_flick=0.0,
               n_inj=24, n_phase=16, n_nodes=1, kpush=0.0, kvco=0.0, vnoise=0.0,
               garble=None):
    t0 = 1.0 / F0
    t_inj0 = 6.3 * t0
    t_space = (4 + 1.0 / n_inj + 0.013) * t0       # phases walk over the cycle
    t_inj = [t_inj0 + j * t_space for j in range(n_inj)]
    dt = t0 / 64
    t_end = t_inj[-1] + 5 * t0
    phase = 0.0
    k = 0
    n = int(t_end / dt)
    with open(os.path.join(d, "pn_tran_ref.txt"), "w") as fh:
        for i in range(n):
            t = i * dt
            fh.write(f"{t:.9e} {V0 * math.sin(2 * math.pi * F0 * t):.9e}\n")
    with open(os.path.join(d, "pn_tran.txt"), "w") as fh:
        for i in range(n):
            t = i * dt
            while k < n_inj and t >= t_inj[k]:
                x = (2 * math.pi * F0 * t_inj[k] + phase) % (2 * math.pi)
                phase += gamma(x) * DQ / (C * V0)
                k += 1
            v = V0 * math.sin(2 * math.pi * F0 * t + phase)
            if garble == "nan" and i == n // 2:
                fh.write(f"{t:.9e} nan\n")
                continue
            fh.write(f"{t:.9e} {v:.9e}\n")
    meta = dict(t_inj0=t_inj0, t_space=t_space, n_inj=n_inj, dq=DQ, n_phase=n_phase,
                df=DF, t0=t0, kpush_hz_per_v=kpush, kvco_hz_per_v=kvco,
                n_nodes=n_nodes, n_supply=4)
    with open(os.path.join(d, "pn_meta.txt"), "w") as fh:
        for key, val in meta.items():
            if garble == "meta" and key == "dq":
                fh.write("dq = 1e-15q\n")
                continue
            fh.write(f"{key} = {val}\n")
    for i in range(n_phase):
        for w, s in (("w", s_white), ("f", s_white + s_flick)):
            with open(os.path.join(d, f"pn_nz_{i}_p_{w}.txt"), "w") as fh:
                fh.write("frequency = 2.44e9\n")
                fh.write(f"onoise_r.xtank.rp = {math.sqrt(s):.9e}\n")
                fh.write(f"onoise_r.xtank.rp_thermal = {math.sqrt(s):.9e}\n")
                fh.write("onoise_r.xother.r1 = 1e-9\n")
                fh.write(f"onoise_spectrum = {math.sqrt(s):.9e}\n")
    for j in range(4):
        for node in ("vcore", "vtune"):
            with open(os.path.join(d, f"pn_nz_s{j}_{node}_f.txt"), "w") as fh:
                fh.write(f"onoise_spectrum = {vnoise:.9e}\n")


def expected_white_db():
    return 10 * math.log10(KT / (R * C * C * V0 * V0 * (2 * math.pi * DF) ** 2))


class KnownAnswer(unittest.TestCase):
    def test_ideal_lc_white(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            terms = pnoise.run(d, [r"xtank"])
        self.assertAlmostEqual(terms["l_white_dbc"], expected_white_db(), delta=0.5)
        self.assertAlmostEqual(terms["l1m_dbc"], expected_white_db(), delta=0.5)

    def test_isf_sign_and_phase(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            meta = pnoise.read_meta(os.path.join(d, "pn_meta.txt"))
            t, v = pnoise.read_wrdata(os.path.join(d, "pn_tran.txt"))
            tr, vr = pnoise.read_wrdata(os.path.join(d, "pn_tran_ref.txt"))
            t_inj = [meta["t_inj0"] + j * meta["t_space"] for j in range(meta["n_inj"])]
            steps = pnoise.extract_isf(t, v, tr, vr, t_inj, meta["t0"])
        for x, dphi in steps:
            gamma = dphi * C * V0 / DQ
            self.assertAlmostEqual(gamma, math.cos(x), delta=0.05, msg=f"x = {x:.3f}")

    def test_flicker_weighted_by_isf_mean(self):
        # Gamma = 0.3 + cos x: flicker term = 0.3^2 S_f / (2 qmax^2 dw^2); the sign of
        # the mean matters only squared, so a half-cycle slip is caught through the
        # white term's symmetry below, and the flicker magnitude here.
        s_f = 1e-20
        with tempfile.TemporaryDirectory() as d:
            write_case(d, gamma=lambda x: 0.3 + math.cos(x), s_flick=s_f)
            terms = pnoise.run(d, [r"xtank"])
        dw = 2 * math.pi * DF
        want = 10 * math.log10(0.3 ** 2 * s_f / (2 * (C * V0) ** 2 * dw * dw))
        self.assertAlmostEqual(terms["l_flicker_dbc"], want, delta=0.5)

    def test_two_nodes_add(self):
        # tankn's ISF is tankp's half a cycle later: with equal noise on both nodes the
        # white term doubles (+3.01 dB).
        with tempfile.TemporaryDirectory() as d:
            write_case(d, n_nodes=2)
            terms = pnoise.run(d, [r"xtank"])
        self.assertAlmostEqual(terms["l_white_dbc"], expected_white_db() + 3.01, delta=0.5)

    def test_supply_and_tune_terms(self):
        kv, vn = 50e6, 15e-9
        with tempfile.TemporaryDirectory() as d:
            write_case(d, kpush=kv, kvco=2 * kv, vnoise=vn)
            terms = pnoise.run(d, [r"xtank"])
        self.assertAlmostEqual(terms["l_vcore_dbc"], 10 * math.log10((kv * vn) ** 2 / (2 * DF ** 2)), delta=0.01)
        self.assertAlmostEqual(terms["l_vtune_dbc"] - terms["l_vcore_dbc"], 20 * math.log10(2), delta=0.01)


class BadInput(unittest.TestCase):
    def run_cli(self, d):
        tool = os.path.join(HERE, "..", "tools", "pnoise.py")
        return subprocess.run([sys.executable, tool, d, "--include", "xtank"],
                              capture_output=True, text=True)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            os.remove(os.path.join(d, "pn_nz_3_p_f.txt"))
            r = self.run_cli(d)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("l1m_dbc", r.stdout)

    def test_garbled_number_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, garble="meta")
            r = self.run_cli(d)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("l1m_dbc", r.stdout)

    def test_nan_in_waveform_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, garble="nan")
            r = self.run_cli(d)
        self.assertEqual(r.returncode, 1)

    def test_no_matching_device_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            with self.assertRaises(pnoise.PnoiseError):
                pnoise.run(d, [r"nosuchdevice"])

    def test_not_oscillating_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            for name in ("pn_tran.txt", "pn_tran_ref.txt"):
                with open(os.path.join(d, name), "w") as fh:
                    for i in range(500):
                        fh.write(f"{i * 1e-12:.6e} 1e-3\n")
            with self.assertRaises(pnoise.PnoiseError):
                pnoise.run(d, [r"xtank"])

    def test_good_case_cli_passes(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            r = self.run_cli(d)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("l1m_dbc = ", r.stdout)


if __name__ == "__main__":
    unittest.main()
