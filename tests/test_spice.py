"""ngspice runner tests."""

import tempfile
import unittest
from pathlib import Path

from cupwell import spice


def environment(folder, **changes):
    """Return the environment that signoff gives a command bench, with some keys changed."""
    header = Path(folder) / "header.spice"
    header.write_text("* header\n")
    given = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
             "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
             "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice"), "SIGNOFF_DIR": str(folder)}
    given.update(changes)
    return {key: value for key, value in given.items() if value is not None}


class FromSignoffTest(unittest.TestCase):
    def test_outside_signoff_gives_nothing(self):
        print("spice: no signoff corner in the environment", flush=True)
        self.assertIsNone(spice.from_signoff({}))
        self.assertIsNone(spice.from_signoff({"SIGNOFF_CORNER": ""}))

    def test_whole_environment_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            given = spice.from_signoff(environment(folder))
            self.assertEqual(given.corner, spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0))
            self.assertEqual(given.netlist, Path(folder) / "cells.spice")
            self.assertEqual(given.folder, Path(folder))

    def test_missing_and_garbled_keys_fail(self):
        print("spice: a missing netlist key, a garbled supply and a missing header", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spice.SpiceError, "SIGNOFF_NETLIST"):
                spice.from_signoff(environment(folder, SIGNOFF_NETLIST=None))
            with self.assertRaisesRegex(spice.SpiceError, "no usable"):
                spice.from_signoff(environment(folder, SIGNOFF_VDD="1.2V"))
            with self.assertRaisesRegex(spice.SpiceError, "no header"):
                spice.from_signoff(environment(folder, SIGNOFF_HEADER=str(Path(folder) / "nokit")))


class SpiceinitTest(unittest.TestCase):
    def test_one_thread_a_run(self):
        # Without it, a run of the thesis power deck took 153% of a core with OMP_NUM_THREADS=1
        print("spice: .spiceinit sets one thread", flush=True)
        lines = spice.spiceinit().splitlines()
        self.assertEqual(lines[-1], "set num_threads=1")
        self.assertEqual(len([line for line in lines if line.startswith("osdi ")]),
                         len(spice.OSDI))


if __name__ == "__main__":
    unittest.main()
