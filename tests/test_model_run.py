# Model bench's deck runner

import os
import shutil
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_run  # noqa: E402

# Stand-in for ngspice that writes a note to stderr between the two halves of
# a printed figure, as a buffered stdout can
FAKE_NGSPICE = """#!/bin/sh
printf 'quiet_next = '
echo 'Note: Starting dynamic gmin stepping' >&2
echo '0.00214488'
exit ${FAKE_EXIT:-0}
"""


class RunDeck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        for sub in ("bin", "benches/model", "work"):
            os.makedirs(os.path.join(self.folder, sub))
        fake = os.path.join(self.folder, "bin", "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(fake, stat.S_IRWXU)
        with open(os.path.join(self.folder, "benches/model/probe.spice"), "w") as handle:
            handle.write("Probe deck\n.control\n.endc\n")
        for name in ("header.spice", "netlist.spice"):
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write("* empty\n")
        self.saved = {key: os.environ.get(key) for key in ("PATH", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "FAKE_EXIT")}
        os.environ["PATH"] = os.path.join(self.folder, "bin") + os.pathsep + os.environ["PATH"]
        os.environ["SIGNOFF_HEADER"] = os.path.join(self.folder, "header.spice")
        os.environ["SIGNOFF_NETLIST"] = os.path.join(self.folder, "netlist.spice")

    def tearDown(self):
        for key, value in self.saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value

    def test_notes_stay_out_of_figures(self):
        print("a note on stderr never splits a printed figure")
        text = model_run.run_deck("probe", self.folder, os.path.join(self.folder, "work"), {})
        self.assertIn("quiet_next = 0.00214488", text)
        self.assertNotIn("Note:", text)
        with open(os.path.join(self.folder, "work", "probe.err")) as handle:
            self.assertIn("dynamic gmin", handle.read())

    def test_failed_run_fails(self):
        print("a non-zero exit of ngspice fails the run")
        os.environ["FAKE_EXIT"] = "1"
        with self.assertRaises(model_run.RunError):
            model_run.run_deck("probe", self.folder, os.path.join(self.folder, "work"), {})


if __name__ == "__main__":
    unittest.main()
