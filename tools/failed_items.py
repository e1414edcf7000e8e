import json
import sys

# FAILED ITEMS OF ONE SIGNOFF REPORT
# prints what report.json holds; judges nothing
path = sys.argv[1]
try:
    report = json.load(open(path))
except (OSError, ValueError) as error:
    print(f"{path}: no report ({error})")
    sys.exit(1)
for name, check in report.get("checks", {}).items():
    if check.get("status") in ("pass", "n/a"):
        continue
    print(f"{report.get('name')} {name}: {check.get('status')}")
    for item in check.get("items", []):
        if item.get("status") != "pass":
            print(f"  {item.get('status')} {item.get('name')}: {str(item.get('text'))[:600]}")
