"""Write tests/cases/loop/size.json from a build's size.json: the loop section cut to three corners."""
import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
HERE = Path(__file__).parent


def cut(size):
    loop = dict(size["loop"], corners=[entry for entry in size["loop"]["corners"] if entry["name"] in CORNERS])
    return {"generated_by": f"{size['generated_by']}, cut to the {', '.join(CORNERS[:-1])} and {CORNERS[-1]} "
                            "corners of the loop section by tests/cases/loop/cut.py for the loop tests",
            "conditions": size["conditions"], "pass": {"bits": size["pass"]["bits"]}, "loop": loop,
            "tdc": {"corners": [{key: entry[key] for key in ("name", "ck_add_rise_s")}
                                for entry in size["tdc"]["corners"] if entry["name"] in CORNERS]}}


if __name__ == "__main__":
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/size.json")
    (HERE / "size.json").write_text(json.dumps(cut(json.loads(source.read_text())), indent=1) + "\n")
