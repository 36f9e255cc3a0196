import os
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def scratch_folder():
    # Inside the repository, so that the report can be named by a relative path
    base = os.path.join(ROOT, "build", "report-tests")
    os.makedirs(base, exist_ok=True)
    return tempfile.mkdtemp(dir=base)


def read(path):
    with open(os.path.join(ROOT, path), encoding="utf-8", newline="") as report:
        return report.read()


def section_of(text, name):
    start = text.index(f"<!-- begin {name} ")
    end = text.index(f"<!-- end {name} -->\n") + len(f"<!-- end {name} -->\n")
    return text[start:end]
