# README results table

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import readme_results as rr

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power | at most 10 | 7.5 | mW | tt | 7.5 | 7.5 | met on the schematic |
"""
VALUES = """row,where,value,unit,netlist
power,tt,7.5,mW,schematic
threshold_spread,tt sample 1,0.4,photoelectron,schematic
threshold_spread,tt sample 2,0.6,photoelectron,schematic
threshold_spread,ss_hot sample 1,0.7,photoelectron,schematic
spread,"ss_cold, sigma of 30 samples",0.066,photoelectron,schematic
spread,"tt, sigma of 30 samples",0.063,photoelectron,schematic
"""
README = f"# Title\n\n## Results\n\n{rr.BEGIN}\nold\n{rr.END}\n\n## Ports\n"


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".md", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def corner_table_of(text):
    """corner_table of a values table given as text."""
    path = written(text)
    try:
        return rr.corner_table(path)
    finally:
        os.unlink(path)


class ReadmeResults(unittest.TestCase):
    def test_renews_between_markers(self):
        print("the table replaces the old one and nothing else")
        path = written(TABLE)
        try:
            text = rr.renew(README, rr.table_text(path), "From the run.")
        finally:
            os.unlink(path)
        self.assertIn("| supply power | at most 10 | 7.5 |", text)
        self.assertNotIn("old", text)
        self.assertTrue(text.startswith("# Title"))
        self.assertTrue(text.endswith("## Ports\n"))

    def test_garbled_table(self):
        print("a garbled or missing table fails")
        path = written(TABLE.replace("| mW |", "mW"))
        try:
            with self.assertRaises(rr.TableError):
                rr.table_text(path)
        finally:
            os.unlink(path)
        with self.assertRaises(rr.TableError):
            rr.table_text("/nonexistent/table.md")

    def test_corner_table(self):
        print("values land under their corners, samples as a range")
        text = corner_table_of(VALUES)
        self.assertIn("| power | mW | 7.5 |  |  |  | schematic |", text)
        self.assertIn("| threshold_spread | photoelectron | 0.4 to 0.6 (2 samples) | 0.7 |  |  | schematic |", text)
        self.assertIn("| spread | photoelectron | 0.063 (sigma of 30 samples) |  | 0.066 (sigma of 30 samples) |  | schematic |", text)

    def test_settings_columns(self):
        print("a row run at settings of its own gets its own columns, never the corner's")
        for order in ((1.08, 1.32), (1.32, 1.08)):
            lines = ["row,where,value,unit,netlist", "snr,ff_cold,20.5,dB,schematic"]
            for vdd in order:
                lines.append(f'snr_hot,"ff_cold temp=70.0 vdd={vdd}",{19.9 if vdd == 1.32 else 20.1},dB,schematic')
                lines.append(f'spread_hot,"ff_cold temp=70.0 vdd={vdd}, sigma of 30 samples",{0.07 if vdd == 1.32 else 0.08},photoelectron,schematic')
            text = corner_table_of("\n".join(lines) + "\n")
            self.assertIn("| Row | Unit | tt | ss_hot | ss_cold | ff_cold | ff_cold temp=70.0 vdd=1.08 | ff_cold temp=70.0 vdd=1.32 | From |", text)
            self.assertIn("| snr | dB |  |  |  | 20.5 |  |  | schematic |", text)
            self.assertIn("| snr_hot | dB |  |  |  |  | 20.1 | 19.9 | schematic |", text)
            self.assertIn("| spread_hot | photoelectron |  |  |  |  | 0.08 (sigma of 30 samples) | 0.07 (sigma of 30 samples) | schematic |", text)
        with self.assertRaises(rr.TableError):
            corner_table_of('row,where,value,unit,netlist\nsnr_hot,"hot temp=70.0 vdd=1.08",20.1,dB,schematic\n')

    def test_garbled_values(self):
        print("a garbled value or corner fails")
        for bad in (VALUES.replace("7.5", "7.x"), VALUES.replace("ss_hot", "hot"), VALUES.replace('"ss_cold, sigma', '"cold, sigma')):
            with self.assertRaises(rr.TableError):
                corner_table_of(bad)

    def test_missing_markers(self):
        print("a README without markers fails")
        with self.assertRaises(rr.TableError):
            rr.renew("# Title\n", TABLE, "From the run.")


if __name__ == "__main__":
    unittest.main()
