"""Retention errors of the leakage bench: wrong stored bits at the end of the power-down (run.log measures)."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_post  # noqa: E402
import measure  # noqa: E402


def main():
    folder = measure.run_folder(sys.argv, "leak_post")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plan = json.load(open(os.path.join("build", "bench", "leak_plan.json")))
    wrong = macro_post.stored_errors(measure.read_measures(os.path.join(folder, "run.log")), plan, vdd)
    print("\n".join(wrong))
    print(f"errors = {len(wrong)}")


if __name__ == "__main__":
    main()
