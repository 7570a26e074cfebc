# Reference documents

Copies of the documents that Lirem was started from, taken by command and left unedited. Cite them by title and section.

| title | file |
|---|---|
| ESNUG 383 Item 17: Rarely Noticed Library Characterization Gotchas (follow-up to ESNUG 382 #2), 28 November 2001 | esnug-383-item-17-library-characterization-gotchas.txt |
