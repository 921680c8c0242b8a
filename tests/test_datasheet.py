"""Datasheet tests"""

from conftest import ROOT
from docutils import nodes
from docutils.core import publish_doctree

DATASHEET = ROOT / "doc" / "datasheet.rst"


def test_datasheet_reads_cleanly():
    # Read the generated tables through the includes, as a reader's tools would
    doctree = publish_doctree(DATASHEET.read_text(), source_path=str(DATASHEET),
                              settings_overrides={"report_level": 5, "halt_level": 5})
    problems = [message.astext() for message in doctree.findall(nodes.system_message) if message["level"] >= 2]
    titles = [table.next_node(nodes.title).astext() for table in doctree.findall(nodes.table)
              if table.next_node(nodes.title) is not None]
    images = [image["uri"] for image in doctree.findall(nodes.image)]
    print(f"  tables {titles}, images {images}")
    assert problems == []
    assert "Every row at every corner" in titles and "Printed figures at every corner" in titles
    assert images and all((DATASHEET.parent / uri).is_file() for uri in images)
