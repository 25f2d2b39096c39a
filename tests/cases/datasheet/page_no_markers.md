# Page

No table here.
