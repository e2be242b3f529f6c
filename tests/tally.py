# Test case tally

import os


class Tally:
    """Counts cases as ok, failed or listed in a folder's known_misses."""

    def __init__(self, folder):
        self.misses = set()
        path = os.path.join(folder, "known_misses")
        if os.path.exists(path):
            with open(path) as handle:
                self.misses = {line.split("#")[0].strip() for line in handle} - {""}
        self.passed = self.failed = self.listed = 0

    def __call__(self, name, problems, output="", lines=6):
        if not problems:
            self.passed += 1
            print(f"ok   {name}", flush=True)
        elif name in self.misses:
            self.listed += 1
            print(f"miss {name} (listed): {'; '.join(problems)}", flush=True)
        else:
            self.failed += 1
            print(f"FAIL {name}: {'; '.join(problems)}", flush=True)
            if output:
                tail = output.strip().splitlines()[-lines:]
                print("     " + "\n     ".join(tail), flush=True)

    def summary(self):
        print(f"{self.passed} passed, {self.failed} failed, {self.listed} listed misses")
        return 1 if self.failed else 0
